laostep-pll transistor core started in lock
* ----------------------------------------------------------------------------
* loop_transistor.sp   Switch and step decks of the loop bench
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* core, logic drivers and bench parts on separate sources
vcore    vdd_core  0 {vdd}
vlogic   vdd_logic 0 {vdd}
vbench   vdd_bench 0 {vdd}

* The reference is a list of edges, so the phase step goes through its
* real source and buffer.
vrefsrc  refsrc    0 pwl(@REF_EDGES@)

.include @COMMON@

* ----------------------------------------------------------------------------
* Logic outputs through kit buffers
* ----------------------------------------------------------------------------

.include @BUFFERED_DRIVER@

* ----------------------------------------------------------------------------
* Start in lock and run
* ----------------------------------------------------------------------------

.include @START@

* At ff, -40 C, the operating point fails both gmin homotopies and took
* 9 CPU minutes a deck before source stepping found it, where source
* stepping alone takes under a minute; at ss it costs 7 s more
.option method=trap klu gminsteps=0
.save @SAVES@
+ @PROP@
.tran 25p @STOP@

* The run pauses after the first cycles, whose file the bench reads to
* decide whether the fit error lets the deck go on.
.control
set xtrtol=7
@CONTROL@
rusage totcputime
.endc

.end
