* pautherm
.include ptat_bias.sp
.include dvbe_core.sp
.include sd_modulator.sp

.subckt pautherm VDD VDDD VSS REFP REFN CLK RST CHOP BS
xbias VDD VSS vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xcore VDD VSS vbp vbpc icorr outp outn dvbe_core
xmod VDD VDDD VSS outp outn REFP REFN CLK RST CHOP BS ib1 ib2 ib3 sd_modulator

* est. wire load, core to modulator
cwire_outp outp VSS 30f
cwire_outn outn VSS 30f
.ends pautherm
