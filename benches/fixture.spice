* Bench fixture: the SPICE levels, supply, bench reference, clock and input resistance

.include $ROOT/spice/basq_refpair.spice
.include $ROOT/spice/basq_quarter.spice
.include $ROOT/spice/basq_dac.spice
.include $ROOT/spice/basq_analog.spice
.include $ROOT/spice/basq.spice

* supply and bench reference
VDD vdd 0 {vdd}
VREFP refp_src 0 1.35
VREFN refn_src 0 0.85
RREFP refp_src vrefp 20
RREFN refn_src vrefn 20
CREFP vrefp 0 10p
CREFN vrefn 0 10p

* clock, 32 MHz with 0.5 ns edges
VCLK clk_src 0 PULSE(0 {vdd} 20n 0.5n 0.5n 15.125n 31.25n)
RCLK clk_src clk 50

* input through the multiplexer's resistance
RVIN vin_src vin 1k

