// always-on part: the en synchroniser and the output clamps. The core below it sits on a switched
// ground (mk/logic.mk) that is open while en is low, so every output is clamped with en here.
module spandel_ctrl (
    input  logic       clk_logic,
    input  logic       en,
    input  logic [6:0] therm,
    output logic       int_rst,
    output logic [2:0] ptr,
    output logic [2:0] code,
    output logic       valid
);

  logic [1:0] en_sync;
  logic       core_int_rst;
  logic [2:0] core_ptr_n;
  logic [2:0] core_code_n;
  logic       core_valid_n;

  // en synchroniser
  always_ff @(posedge clk_logic or negedge en)
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};

  spandel_ctrl_core core (
      .clk_logic(clk_logic),
      .en_sync  (en_sync),
      .therm    (therm),
      .int_rst  (core_int_rst),
      .ptr_n    (core_ptr_n),
      .code_n   (core_code_n),
      .valid_n  (core_valid_n)
  );

  // output clamps, each a single nor gate on the inverted core outputs
  assign int_rst = core_int_rst | !en;
  assign ptr     = ~(core_ptr_n | {3{!en}});
  assign code    = ~(core_code_n | {3{!en}});
  assign valid   = ~(core_valid_n | !en);

endmodule

// switched core: every flop clears while the synchronised en is low. That release comes just after
// a clk_logic edge, a full cycle before the next one, so the core needs no synchroniser of its own.
module spandel_ctrl_core (
    input  logic       clk_logic,
    input  logic [1:0] en_sync,
    input  logic [6:0] therm,
    output logic       int_rst,
    output logic [2:0] ptr_n,
    output logic [2:0] code_n,
    output logic       valid_n
);

  logic [2:0] ptr;
  logic [2:0] code;
  logic       valid;
  logic       run;
  logic       settle;
  logic [2:0] ones;
  logic [3:0] sum;

  // integrator release and valid
  always_ff @(posedge clk_logic or negedge en_sync[1])
    if (!en_sync[1]) begin
      run    <= 1'b0;
      settle <= 1'b0;
      valid  <= 1'b0;
    end else begin
      run    <= en_sync[1];
      settle <= run;
      valid  <= settle;
    end

  assign int_rst = !run;

  // count the ones, so a bubble in therm still matches the charge that the dac delivers
  always_comb begin
    ones = 3'd0;
    for (int j = 0; j < 7; j++) ones = ones + 3'(therm[j]);
  end

  // therm is held by the comparator latches through the cycle, so sample it mid-cycle.
  // code stays 0 until the core is released, the edge before int_rst falls.
  always_ff @(negedge clk_logic or negedge en_sync[1])
    if (!en_sync[1]) code <= 3'd0;
    else code <= ones;

  // data-weighted averaging pointer, modulo 7
  assign sum = {1'b0, ptr} + {1'b0, code};

  always_ff @(posedge clk_logic or negedge en_sync[1])
    if (!en_sync[1]) ptr <= 3'd0;
    else if (!run) ptr <= 3'd0;
    else ptr <= (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

  assign ptr_n   = ~ptr;
  assign code_n  = ~code;
  assign valid_n = ~valid;

endmodule
