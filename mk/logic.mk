LOGIC_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_RTL := rtl/spandel_ctrl.sv
# switched ground of the core, open while en is low; 4 um keeps the core's ground bounce
# under 0.15 V at the clk_logic edges, and a short nmos leaks least when off
LOGIC_FOOTER := Xfooter vss_core en vss vss sg13_lv_nmos w=4u l=0.13u
LOGIC_DONT_USE := -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold

.PHONY: rtl logic-test flow

rtl: build/rtl/spandel_ctrl.spice build/rtl/spandel_ctrl_cosim.vvp

# blackboxes in the port order of the kit's spice, so that write_spice lists pins as the subcircuits do
build/rtl/sg13g2_stubs.v: $(LOGIC_CELLS)
	mkdir -p $(@D)
	awk 'tolower($$1) == ".subckt" { p = ""; for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") p = p (p == "" ? "" : ", ") $$i; \
	  if (p != "") print "(* blackbox *) module " $$2 "(" p "); input " p "; endmodule" }' $< > $@

# abc needs a writable TMPDIR; supplies are added after write_spice, which has no notion of them.
# slang keeps the hierarchy, so that the core gets its own ground, under a uniquified name
build/rtl/spandel_ctrl.spice: $(LOGIC_RTL) build/rtl/sg13g2_stubs.v mk/logic.mk
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang --keep-hierarchy $(LOGIC_RTL); rename spandel_ctrl_core\$$spandel_ctrl.core spandel_ctrl_core; chtype -map spandel_ctrl_core\$$spandel_ctrl.core spandel_ctrl_core; synth -top spandel_ctrl; \
	  dfflibmap -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); opt_merge; abc -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
	  opt_clean -purge; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; write_verilog -noattr build/rtl/spandel_ctrl_syn.v; splitnets -ports; \
	  tee -q -o build/rtl/spandel_ctrl.stat stat -liberty $(LOGIC_LIBERTY); \
	  setattr -mod -unset top; read_verilog -lib build/rtl/sg13g2_stubs.v; write_spice -pos vdd -neg vss build/rtl/spandel_ctrl.raw.spice"
	sed -E -e 's/\b([a-z][a-z_]*)_([0-9]+)_\b/\1\2/g' \
	  -e 's/^(\.SUBCKT .*)$$/\1 vdd vss/' \
	  -e 's/^(X[^ ]+ .*) (sg13g2_[a-z0-9_]+)$$/\1 vdd vss \2/' \
	  -e 's/^(X[^ ]+ .*) (spandel_ctrl_core)$$/\1 vdd vss_core \2/' \
	  -e '/^\.ENDS spandel_ctrl$$/i * core ground, open in power-down' \
	  -e '/^\.ENDS spandel_ctrl$$/i $(LOGIC_FOOTER)' build/rtl/spandel_ctrl.raw.spice > $@
	grep -E '^ +[0-9]+ .* cells$$' build/rtl/spandel_ctrl.stat

build/rtl/spandel_ctrl_cosim.vvp: rtl/spandel_ctrl_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic-test: rtl
	python3 benches/logic.py
	python3 -m pytest -q tests/test_logic*.py

flow:
	python3 benches/flow.py
