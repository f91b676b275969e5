`timescale 1ns / 1ps

module spandel_ctrl_tb;

  localparam real Period = 355.11;
  localparam int CoreEdges = 2;
  localparam int ReleaseEdges = 3;
  localparam int ValidEdges = 5;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       en_gate = 1'b0;
  logic       clk_logic;
  logic [6:0] therm = 7'd0;
  logic       int_rst;
  logic       valid;
  logic [2:0] ptr;
  logic [2:0] code;

  int seed = 1779;
  int failures = 0;
  int checks = 0;
  int bursts = 0;

  spandel_ctrl dut (
      .clk_logic(clk_logic),
      .en       (en),
      .therm    (therm),
      .int_rst  (int_rst),
      .ptr      (ptr),
      .code     (code),
      .valid    (valid)
  );

  // bench clock and the clkgen gate, which takes en on a falling clk edge
  always #(Period / 2) clk = !clk;
  always @(negedge clk) en_gate <= en;
  assign #2 clk_logic = clk & en_gate;

  // comparator decisions, held from the rising clk edge through the cycle
  function automatic logic [6:0] next_therm();
    int level;
    level = $unsigned($random(seed)) % 8;
    if ($unsigned($random(seed)) % 8 == 0) return 7'($random(seed));
    return 7'((1 << level) - 1);
  endfunction

  // a decision can land before clk_logic rises, which exposes a pointer that adds therm instead of code
  realtime decide;

  always @(posedge clk) begin
    decide = 0.5 + $unsigned($random(seed)) % 40;
    therm <= #(decide) next_therm();
  end

  // reference model
  int         edges = 0;
  logic [2:0] model_code = 3'd0;
  logic [2:0] model_ptr = 3'd0;
  realtime    en_rise;

  function automatic int ones(logic [6:0] bits);
    int count = 0;
    for (int j = 0; j < 7; j++) count += bits[j];
    return count;
  endfunction

  always @(negedge en) begin
    edges = 0;
    model_code = 3'd0;
    model_ptr = 3'd0;
  end

  always @(posedge en) begin
    en_rise = $realtime;
    bursts++;
  end

  always @(posedge clk_logic)
    if (en) begin
      edges = edges + 1;
      model_ptr = edges <= ReleaseEdges ? 3'd0 : 3'((model_ptr + model_code) % 7);
    end

  // the core, and with it code, is released by the synchroniser at edge CoreEdges
  always @(negedge clk_logic) if (en && edges >= CoreEdges) model_code = 3'(ones(therm));

  // comparison
  task automatic expect_equal(string name, logic [31:0] got, logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 10) $display("mismatch at %.1f ns: %s = %0d, expected %0d", $realtime, name, got, want);
    end
  endtask

  task automatic compare();
    expect_equal("int_rst", int_rst, en ? edges < ReleaseEdges : 1);
    expect_equal("valid", valid, en ? edges >= ValidEdges : 0);
    expect_equal("ptr", ptr, model_ptr);
    expect_equal("code", code, model_code);
  endtask

  always @(clk_logic) #5 compare();
  always @(clk) if (!en_gate) #7 compare();

  // release and valid, counted in clk_logic edges and timed from en
  always @(negedge int_rst) begin
    expect_equal("release edge", edges, ReleaseEdges);
    $display("burst %0d: int_rst released %.3f us after en, edge %0d", bursts, ($realtime - en_rise) / 1000.0, edges);
  end

  always @(posedge valid) begin
    expect_equal("valid edge", edges, ValidEdges);
    $display("burst %0d: valid %.3f us after en, edge %0d", bursts, ($realtime - en_rise) / 1000.0, edges);
  end

  task automatic burst(realtime start, int cycles);
    #(start - $realtime);
    en = 1'b1;
    #(cycles * Period);
  endtask

  initial begin
    // en comes out of the supply ramp low, with the clock stopped
    #1 en = 1'b0;

    // first burst rises while clk is high, the second while it is low
    burst(1000.3, 200);
    #(0.37 * Period) en = 1'b0;
    burst($realtime + 20.4 * Period, 200);
    #(0.81 * Period) en = 1'b0;

    // a short drop of en while the clock runs restarts the wake-up
    burst($realtime + 12.2 * Period, 40);
    en = 1'b0;
    #40 en = 1'b1;
    #(60 * Period) en = 1'b0;
    #(10 * Period);

    $display("logic_checks = %0d", checks);
    $display("logic_failures = %0d", failures);
    $finish;
  end

endmodule
