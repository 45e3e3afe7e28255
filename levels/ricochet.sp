* ricochet: the whole macro

.subckt ricochet VDD VSS VSP VSN CLK EN TRIMC3 TRIMC2 TRIMC1 TRIMC0 TRIMF2 TRIMF1 TRIMF0
+ DOUT DSTB READY

* bias and reference
xbias VDD VSS pd ibref ibota1 ibota2 bias
xref VDD VSS pd ibref vbeh vbel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 eh el refcore
xsel VDD VSS TRIMC3 TRIMC2 TRIMC1 TRIMC0 TRIMF2 TRIMF1 TRIMF0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vctp vctn refsel

* modulator
xmod VDD VSS pd VSP VSN vbeh vbel vctp vctn tap1 ibota1 ibota2
+ rst rstb ch chb dac dacb d db phi1 phi1b phi2 phi2b strobe cmp modulator

* drivers and sequencer
xdrv VDD VSS EN CLK vddl clkg arstn
+ lpdb lrstb lch ldac lbit lphi1 lphi2 lstb ldstb lready
+ pd pdb rst rstb ch chb dac dacb d db phi1 phi1b phi2 phi2b strobe
+ DOUT DSTB READY drivers
xseq vddl VSS clkg arstn cmp lpdb lrstb lch ldac lbit lphi1 lphi2 lstb ldstb lready ricochet_seq

* estimated wire loads on the long control nets
cwire_dac dac VSS 50f
cwire_dacb dacb VSS 50f
cwire_ch ch VSS 50f
cwire_chb chb VSS 50f

.ends ricochet
