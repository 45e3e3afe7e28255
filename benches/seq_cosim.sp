* ricochet_seq through d_cosim

.subckt ricochet_seq VDDL VSS CLKG ARSTN CMP
+ LPDB LRSTB LCH LDAC LBIT LPHI1 LPHI2 LSTB LDSTB LREADY

* read the inputs at half the logic supply
ain [CLKG ARSTN CMP] [dclk darst dcmp] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* run the sequencer in Icarus
aseq [dclk darst dcmp] [dpdb drstb dch ddac dbit dphi1 dphi2 dstb ddstb dready] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ricochet_seq.vvp"]

* drive the outputs like a kit cell: 0.1 ns edges behind an estimated 1 kohm
aout [dpdb drstb dch ddac dbit dphi1 dphi2 dstb ddstb dready]
+ [opdb orstb och odac obit ophi1 ophi2 ostb odstb oready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
rpdb opdb LPDB 1k
rrstb orstb LRSTB 1k
rch och LCH 1k
rdac odac LDAC 1k
rbit obit LBIT 1k
rphi1 ophi1 LPHI1 1k
rphi2 ophi2 LPHI2 1k
rstb ostb LSTB 1k
rdstb odstb LDSTB 1k
rready oready LREADY 1k

.ends ricochet_seq
