clockgate bench: shortest output pulse as the request edge sweeps a period
* ----------------------------------------------------------------------------
* clockgate.sp   Clock gate pulse sweep bench
* ----------------------------------------------------------------------------

* The request toggles every 4 clko periods and each toggle lands 5 ps
* later in the clko period than the one before, so one transient of 200
* request pulses sweeps both the opening and the closing edge across a
* whole period in 5 ps steps.
.param period    = 1n
.param half      = {4*period}
.param step_edge = 5p
.param start     = 10n
.param bias_start  = 5n
.param clock_start = 6n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdut   vdut  0 {vdd}
vsup   vsup  0 {vdd}

* ----------------------------------------------------------------------------
* clko through two kit clock buffers
* ----------------------------------------------------------------------------

* clkbuf_4 is close to the tap buffer's output stage in strength, and the
* clkbuf_1 before it gives that stage a real input edge. clko starts after
* the bias enable, as the ring does.
vck    cksrc 0 pulse(0 {vdd} {clock_start} 60p 60p {period/2-60p} {period})
xck1   cksrc 0 0 vsup vsup ckmid sky130_fd_sc_hd__clkbuf_1
xck4   ckmid 0 0 vsup vsup clko  sky130_fd_sc_hd__clkbuf_4
* estimate: clko route from the tap buffer, as in the core
cclko  clko  0 10f

* ----------------------------------------------------------------------------
* Request from the logic through a kit buffer
* ----------------------------------------------------------------------------

ven    ensrc 0 pulse(0 {vdd} {start} 100p 100p {half-100p} {2*half+step_edge})
xenb   ensrc 0 0 vsup vsup en sky130_fd_sc_hd__buf_2
* estimate: 100 um from the logic
cen    en    0 10f

* ----------------------------------------------------------------------------
* Bias enable from the logic through a kit buffer
* ----------------------------------------------------------------------------

* Low at the start, so the gate comes up in its reset state with clko
* stopped, then on for the rest of the run
vben   bensrc 0 pulse(0 {vdd} {bias_start} 100p 100p 1 2)
xbiasb bensrc 0 0 vsup vsup bias_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Gate and core-clock load
* ----------------------------------------------------------------------------

xdut   vdut  0 clko en clk_out ack bias_en  clockgate

* specified load: one clkbuf_16 input and 50 fF of wire
xload  clk_out 0 0 vsup vsup coreclk sky130_fd_sc_hd__clkbuf_16
cwire  clk_out 0 50f
* estimate: first level of the core clock tree
ccore  coreclk 0 100f
* ack feeds a logic input
xackl  ack 0 0 vsup vsup ackl sky130_fd_sc_hd__inv_1

.option method=trap
.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
let tstop = 10e-9 + 200 * (8e-9 + 5e-12) + 10e-9
tran 20p $&tstop 0 20p
wrdata clockgate_1g0.dat v(clk_out) v(ack) v(en) v(clko) i(vdut)
echo "period_ns = 1.0"
.endc
.end
