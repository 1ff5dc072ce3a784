* basq_logic: the controller RTL in ngspice through d_cosim and Verilator
*
* The library is built by the Makefile into build/cosim. Vector bits are listed MSB first,
* the ten status bits ahead of the 27 switch controls.

.subckt basq_logic CLK RST_N PD C_TH1 C_MID C_TH2
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID READY
+ SAMPLE AZ REFSW STROBE WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7
+ SH0 SH1 SH2 SH3 MIDSEL0 MIDSEL1 PDA VDD VSS

AIN [CLK RST_N PD C_TH1 C_MID C_TH2] [dclk drst_n dpd dth1 dmid dth2] logic_in
ACTRL [dclk drst_n dpd dth1 dmid dth2]
+ [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddvalid dready dsample daz drefsw dstrobe
+ dwr7 dwr6 dwr5 dwr4 dwr3 dwr2 dwr1 dwr0 dsrc7 dsrc6 dsrc5 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0
+ dsh3 dsh2 dsh1 dsh0 dmid1 dmid0 dpda] null controller
AOUT [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddvalid dready dsample daz drefsw dstrobe
+ dwr7 dwr6 dwr5 dwr4 dwr3 dwr2 dwr1 dwr0 dsrc7 dsrc6 dsrc5 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0
+ dsh3 dsh2 dsh1 dsh0 dmid1 dmid0 dpda]
+ [DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID READY SAMPLE AZ REFSW STROBE
+ WR7 WR6 WR5 WR4 WR3 WR2 WR1 WR0 SRC7 SRC6 SRC5 SRC4 SRC3 SRC2 SRC1 SRC0
+ SH3 SH2 SH1 SH0 MIDSEL1 MIDSEL0 PDA] logic_out

* XSPICE bridges default to 1 ns delays and edges
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model controller d_cosim simulation="$ROOT/build/cosim/basq_ctrl_cosim.so"
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=200p t_fall=200p)
.ends basq_logic
