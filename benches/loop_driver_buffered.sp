* ----------------------------------------------------------------------------
* loop_driver_buffered.sp   Logic output through a kit buffer
* ----------------------------------------------------------------------------

* The co-simulation's outputs read 0 until 1 ns after time 0, so each
* buffer input holds the logic's loaded state until then.
.subckt logic_driver d_in out vdd init=0
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
adrive [d_in] [bridge] fromlogic
bhold pin 0 v = time < 2n ? {init}*v(vdd) : v(bridge)
xbuffer pin 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
.ends logic_driver
