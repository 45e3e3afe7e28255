ota1 input offset, unchopped and chopped

vsup vdd 0 {vdd}
vpd pd 0 0

* chopper clock at 20 kHz through kit buffers
vchin chsrc 0 pulse(0 {vdd} 10u 3n 3n 25u 50u)
vchbin chbsrc 0 pulse({vdd} 0 10u 3n 3n 25u 50u)
rchin chsrc cha 1k
rchbin chbsrc chba 1k
xchbuf cha 0 0 vdd vdd ch sky130_fd_sc_hd__buf_2
xchbbuf chba 0 0 vdd vdd chb sky130_fd_sc_hd__buf_2

xbias vdd 0 pd ibref ibota1 ibota2 bias
xdut vdd 0 pd ibota1 inp inn outp outn ch chb vcmi ota1

* other bias outputs into diode loads
xloadref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadota2 ibota2 ibota2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* differential input around VCMI
vdiff diff 0 0
einp inp vcmi diff 0 0.5
einn inn vcmi diff 0 -0.5

* outputs held at mid-supply to read the output currents
voutp outp mid 0
voutn outn mid 0
vmid mid 0 {vdd/2}

.control
set num_threads=1
save i(voutp) i(voutn)

* unchopped: the clock sources idle until 10 us, so CH = 0 in the operating point
dc vdiff -80m 80m 0.1m
let idiff = (i(voutp) - i(voutn)) / 2
meas dc vos when idiff=0
meas dc i_plus find idiff at=1m
meas dc i_minus find idiff at=-1m
let gm = (i_plus - i_minus) / 2m
let unchopped_uv = vos * 1e6
print unchopped_uv
set gm_value = $&gm

* Gm, and its large-signal drop at 60 mV of differential input
meas dc i_60p find idiff at=60m
meas dc i_60m find idiff at=-60m
let gm_ms = gm * 1e3
let gm_drop_pct = (1 - (i_60p - i_60m) / 120m / gm) * 100
print gm_ms gm_drop_pct

* chopped: mean output current over two whole chop periods at zero input
tran 10n 110u 0 50n
let idiff = (i(voutp) - i(voutn)) / 2
meas tran i_mean avg idiff from=10u to=110u
let chopped_uv = -i_mean / $gm_value * 1e6

echo gm $gm_value
print chopped_uv
.endc
.end
