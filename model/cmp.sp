comparator for the model: offset
vdd vdd 0 {vdd}
vpd pd 0 0

* strobe at 5.12 MHz, 48.8 ns high, through a kit buffer
vstb stb_src 0 pulse(0 {vdd} 100n 1n 1n 47.8n 195.3125n)
rstb stb_src stb_a 1k
xbstb stb_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* INP - INN ramps up by 0.5 mV a strobe about ota2's output common mode
* (cm, from the bench). OUT is high for INP above INN. The ramp is read at
* the sources, ahead of the 100 ohm that carries the latch's kickback.
vinp inp_src 0 pwl(0 {cm - 12m} 100n {cm - 12m} 18.85u {cm + 12m})
vinn inn_src 0 pwl(0 {cm + 12m} 100n {cm + 12m} 18.85u {cm - 12m})
rinp inp_src inp 100
rinn inn_src inn 100

xcmp vdd 0 pd inp inn strobe out comparator
cout out 0 10f

.control
set num_threads=1
save v(inp_src) v(inn_src) v(out) v(strobe)

* Steps must stay well inside the latch's regeneration, which takes about
* 0.2 ns. With the default trtol of 7 one step spans it, solves nearly
* static equations and decides against the input.
option trtol=1
tran 1n 19u
set wr_singlescale
set wr_vecnames
wrdata cmp.txt v(inp_src) v(inn_src) v(out) v(strobe)
.endc
.end
