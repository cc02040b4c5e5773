* ------------------------------------------------------------------------------
* apatite_top.spice  Whole bias monitor above the leaf cells
* ------------------------------------------------------------------------------

.include apatite_amp.spice

.subckt apatite_top VDD VSS INP KELV OUT IBIAS CLK RST_N
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* bias and clocks
xbias  VDD VSS IBIAS VBN VBP VCN apatite_bias
xclk   VDD VSS CLK P1 P1B P2 P2B apatite_clkgen
xseq   CLK RST_N S1A S1B S2A S2B D1 D2 VDD VSS apatite_seq

* signal path
xamp   VDD VSS INP KELV VA VBN VBP VCN P1 P1B P2 P2B
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 apatite_amp
xfilt  VDD VSS VA VF S1A S1B S2A S2B D1 D2 apatite_filt
xbuf   VDD VSS VF OUT VBN VBP OUT apatite_buf

.ends apatite_top
