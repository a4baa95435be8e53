* mellow_biquad: filter_core and the routed sequencer

.subckt mellow_biquad inp inn outp outn vcm ibias clk en ready vdd vss
xseq clk en pd pd_b fc clamp clamp_b rst rst_b ready vdd vss sequencer
xcore inp inn outp outn vcm ibias pd pd_b fc clamp clamp_b rst rst_b vdd vss filter_core
.ends mellow_biquad
