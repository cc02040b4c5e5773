* ------------------------------------------------------------------------------
* apatite_amp.spice  Chopper amplifier with its feedback loop closed
* ------------------------------------------------------------------------------

.subckt apatite_amp VDD VSS INP KELV VA VBN VBP VCN P1 P1B P2 P2B
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

xcore VDD VSS INP FB VBP P1 P1B P2 P2B DP DM apatite_core
xfold VDD VSS DP DM O1 VBN VBP VCN P1 P1B P2 P2B apatite_fold
xcs   VDD VSS O1 VA VBP apatite_cs
xfb   VDD VSS VA KELV FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 apatite_fb

* estimated wire load, tap to the chopper
cfb   FB VSS 20f

.ends apatite_amp
