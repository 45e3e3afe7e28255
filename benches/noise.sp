ota1 input noise, unchopped

vsup vdd 0 {vdd}
vpd pd 0 0
vch ch 0 0
vchb chb 0 {vdd}

xbias vdd 0 pd ibref ibota1 ibota2 bias
xdut vdd 0 pd ibota1 inp inn outp outn ch chb vcmi ota1

* other bias outputs into diode loads
xloadref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadota2 ibota2 ibota2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* differential drive of the cdac bottom plates
vin drive 0 dc 0 ac 1
ein drivep 0 drive 0 0.5
einn driven 0 drive 0 -0.5

* cdac caps per side: C_IN 2 pF, C_PTAT 4 pF, C_C 400 fF, C_F 50 fF
xcinp drivep inp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcptatp 0 inp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xccp 0 inp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcfp 0 inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinn driven inn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcptatn 0 inn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xccn 0 inn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcfn 0 inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate bias through 1 TOhm: its noise at the gates is 0.16 nV/rtHz at 20 kHz
rinp inp vcmi 1e12
rinn inn vcmi 1e12

* C_INT, 30 pF across the outputs
xcintp outp outn sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcintn outn outp sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* int2 sampling caps
xsamplep outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xsamplen outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.control
set num_threads=1

* gain from the OTA input to the output
ac lin 1 20k 20k
let gain = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))

* share of the 1 V drive that reaches the OTA input, C_IN / C_sum with ota1's own input capacitance
let input_share = abs(v(inp) - v(inn))
print input_share

* output noise at 20 kHz
noise v(outp,outn) vin lin 1 20k 20k
setplot noise1
let vn_20k_nv = onoise_spectrum / ac1.gain * 1e9
echo gain at 20 kHz $&ac1.gain
print vn_20k_nv
.endc
.end
