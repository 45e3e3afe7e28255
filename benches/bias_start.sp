bias start-up after a slow supply ramp and after power-down release

* supply ramp over 100 us
vsup vdd 0 pwl(0 0 100u {vdd})

* power-down pulse through a kit buffer
vpdin pdsrc 0 pwl(0 0 150u 0 150.004u {vdd} 170u {vdd} 170.004u 0)
rpdin pdsrc pda 1k
xpdbuf pda 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vdd 0 pd ibref ibota1 ibota2 bias

* diode loads as in the receiving blocks
vmref loadref ibref 0
vmota1 loadota1 ibota1 0
vmota2 loadota2 ibota2 0
xloadref loadref loadref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadota1 loadota1 loadota1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadota2 loadota2 loadota2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
* gear integration, because trapezoidal ringing shows in the ammeter currents for tens of microseconds
option method=gear
save vdd pd i(vmref) i(vmota1) i(vmota2) i(vsup)
tran 20n 200u 0 20n

* find the two start events
let v90 = 0.9 * vecmax(v(vdd))
let vhalf = 0.5 * vecmax(v(vdd))
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran trel when v(pd)=$&vhalf fall=1 td=160u
meas tran i_pd avg i(vsup) from=160u to=169u

* settling of each output, worst of the three
let t_start = 0
foreach out vmref vmota1 vmota2
  meas tran final_ramp avg i($out) from=140u to=149u
  meas tran final_release avg i($out) from=195u to=200u
  let bad_ramp = abs(i($out) - final_ramp) gt 0.02*abs(final_ramp)
  let bad_release = abs(i($out) - final_release) gt 0.02*abs(final_release)
  let last_ramp = vecmax(time * bad_ramp * (time ge t90) * (time lt 149u))
  let last_release = vecmax(time * bad_release * (time ge trel))
  let t_ramp = last_ramp - t90
  let t_release = last_release - trel
  if t_ramp gt t_start
    let t_start = t_ramp
  end
  if t_release gt t_start
    let t_start = t_release
  end
  echo settled $out ramp $&t_ramp release $&t_release
end

let t_start_us = t_start * 1e6
let bias_pd_na = -i_pd * 1e9
print t_start_us
print bias_pd_na
.endc
.end
