CTRL_RTL := rtl/cal_ctrl.sv
CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY := $(CTRL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_PORTS := clk rst_n en pd cmp code0 code1 code2 code3 code4 code5 code6 code7 \
  rst_int chop strobe pd_analog done cal_err

.PHONY: ctrl ctrl-gates

ctrl: build/ctrl/cal_ctrl.vvp

ctrl-gates: build/ctrl/cal_ctrl_gates.spice

# the kit's cell models make iverilog print a "sorry" for every ifnone path, so
# the log is kept and shown only on failure
build/ctrl/cal_ctrl.vvp: $(CTRL_RTL)
	@mkdir -p build/ctrl
	iverilog -g2012 -s cal_ctrl -o $@ $(CTRL_RTL) \
	  $(CTRL_CELLS)/verilog/sg13g2_stdcell.v $(CTRL_CELLS)/verilog/sg13g2_udp.v \
	  2> build/ctrl/iverilog.log || { cat build/ctrl/iverilog.log; rm -f $@; false; }

CTRL_SYNTH := read_liberty -lib $(CTRL_LIBERTY); read_slang $(CTRL_RTL); \
  hierarchy -check -top cal_ctrl; synth -top cal_ctrl -flatten; \
  dfflibmap -liberty $(CTRL_LIBERTY); abc -liberty $(CTRL_LIBERTY); \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  setundef -zero; opt_clean -purge; stat -liberty $(CTRL_LIBERTY); check -assert

build/ctrl/cal_ctrl_gates.json: $(CTRL_RTL)
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/yosys.log \
	  -p '$(CTRL_SYNTH); write_verilog -noattr build/ctrl/cal_ctrl_gates.v; write_json $@'

build/ctrl/cal_ctrl_gates.spice: build/ctrl/cal_ctrl_gates.json mk/ctrl_gates.py
	python3 mk/ctrl_gates.py $< $(CTRL_CELLS)/spice/sg13g2_stdcell.spice $@ \
	  --top cal_ctrl --name cal_ctrl_gates --ports "$(CTRL_PORTS)"
