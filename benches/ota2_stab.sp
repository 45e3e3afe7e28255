ota2 loop gain in the integrating phase

* Tian double injection with the phi2 network of int2 rebuilt around ota2:
* switches on, Ci, Cs, the DAC caps and the comparator as load. Each loop is
* broken by a zero-volt probe between its driving node (A) and the rest (B),
* so every impedance stays in place. The differential loop is broken at the
* outputs, the common-mode loop at the gates of ota2's common-mode sense.

vdd VDD 0 {vdd}
vss VSS 0 0
vpd PD 0 0
vstb STROBE 0 0

* bias with the other two mirrors loaded
xbias VDD VSS PD IBREF IBOTA1 IBOTA2 bias
vibref IBREF 0 {vdd/2}
viota1 IBOTA1 0 {vdd/2}

* amplifier, as in cells/ota2.sp with the sense gates brought out
xota VDD VSS PD IBOTA2 SP SN AP AN NB VCM CMP ota2_core
xcmfb VDD VSS NB VCM SENP SENN CMP ota2_cmfb

* spare ota2, powered down
* Its instance brings cells/ota2.sp, and so ota2_core and ota2_cmfb, into the deck.
xspare VDD VSS VDD VDD VSS VSS VSS VSS ota2

* probes and injection
vprp BP AP dc 0 ac 0
vprn BN AN dc 0 ac 0
iinp 0 BP dc 0 ac 0
iinn 0 BN dc 0 ac 0
vprcp SENP AP dc 0 ac 0
vprcn SENN AN dc 0 ac 0
iincp 0 SENP dc 0 ac 0
iincn 0 SENN dc 0 ac 0

* integrating caps
xci1 SP BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2 SP BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci3 SP BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci4 SP BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci5 SN BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci6 SN BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci7 SN BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci8 SN BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sampling caps with their left plates tied by the phi2 switch
xcsp LP RP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn LN RN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs2an LP VDD LN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2ap LP VSS LN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* right plates crossed onto the summing nodes
xs2pn RP VDD SN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pp RP VSS SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nn RN VDD SP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2np RN VSS SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC caps, bottom plates on the rails
xcdpa RP VDD sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcdpb RP VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcdna RN VDD sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcdnb RN VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* off switches of phi1 and reset on every node
xs1pn X1P VSS LP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pp X1P VDD LP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nn X1N VSS LN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1np X1N VDD LN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1bn RP VSS RN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1bp RP VDD RN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcpn SP VSS BN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcpp SP VDD BN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcnn SN VSS BP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcnp SN VDD BP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vx1p X1P 0 0.85
vx1n X1N 0 0.85

* comparator load, precharged
xcmp VDD VSS VSS BP BN STROBE OUT comparator

* DC paths for the floating nodes
* The summing nodes and the tied left plates hold charge only, and at 125 C
* junction leakage would pull them away in an operating point. 100 Mohm
* resistors stand in for reset. Below 2 kHz they take over from Ci, which
* leaves the loop gain positive and the crossover untouched.
rdcp SP BN 100meg
rdcn SN BP 100meg
rdclp LP X1P 100meg
rdcln LN X1N 100meg

.control
set num_threads=1
op

* differential: voltage injection, then current injection
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac dec 40 1k 10g
alter vprp acmag=0
alter vprn acmag=0
alter iinp acmag=0.5
alter iinn acmag=-0.5
ac dec 40 1k 10g
let tv = -(ac1.v(ap)-ac1.v(an))/(ac1.v(bp)-ac1.v(bn))
let iprobe = -(ac2.i(vprp)-ac2.i(vprn))
let ti = -iprobe/(iprobe+1)
let tdm = (tv*ti-1)/(tv+ti+2)
wrdata ota2_dm.txt tdm

* common mode
alter iinp acmag=0
alter iinn acmag=0
alter vprcp acmag=0.5
alter vprcn acmag=0.5
ac dec 40 1k 10g
alter vprcp acmag=0
alter vprcn acmag=0
alter iincp acmag=0.5
alter iincn acmag=0.5
ac dec 40 1k 10g
let tvc = -(ac3.v(ap)+ac3.v(an))/(ac3.v(senp)+ac3.v(senn))
let iprobec = -(ac4.i(vprcp)+ac4.i(vprcn))
let tic = -iprobec/(iprobec+1)
let tcm = (tvc*tic-1)/(tvc+tic+2)
wrdata ota2_cm.txt tcm

* low-frequency loop gains, for the log
let adm = db(ac2.tdm)
let acm = db(tcm)
let adm0 = adm[0]
let acm0 = acm[0]
echo loop gain at 1 kHz: differential $&adm0 dB, common mode $&acm0 dB
.endc
.end
