* ----------------------------------------------------------------------------
* dac.sp   Segmented 7-bit current DAC, offset plus code
* ----------------------------------------------------------------------------

.subckt dac vdd vss ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 iout

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* Each branch is a self-cascoded pair on the ibias gate. The long lower
* device sits in triode under the short upper one, so a branch copies ibias
* with about 0.3 V of compliance. All branches use the same 0.42 um finger,
* because wide single devices against the narrow LSB cell gave 4 LSB steps
* at the segment boundaries. 32 fingers take ibias and one finger is one LSB.
xrefl    refmid ibias vss    vss  sky130_fd_pr__nfet_01v8  w=13.44 l=2    nf=32 ad=3.898 as=3.898 pd=64.0 ps=64.0
xrefu    ibias  ibias refmid vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=64.0 ps=64.0

* ----------------------------------------------------------------------------
* Offset, 72 LSB, always on
* ----------------------------------------------------------------------------

xoffl    offmid ibias vss    vss  sky130_fd_pr__nfet_01v8  w=30.24 l=2    nf=72 ad=8.770 as=8.770 pd=144.0 ps=144.0
xoffu    iout   ibias offmid vss  sky130_fd_pr__nfet_01v8  w=30.24 l=0.15 nf=72 ad=8.770 as=8.770 pd=144.0 ps=144.0

* ----------------------------------------------------------------------------
* Unary cells, 16 LSB
* ----------------------------------------------------------------------------

xunit6   vss ibias therm6 iout  dac_cell  fingers=16
xunit5   vss ibias therm5 iout  dac_cell  fingers=16
xunit4   vss ibias therm4 iout  dac_cell  fingers=16
xunit3   vss ibias therm3 iout  dac_cell  fingers=16
xunit2   vss ibias therm2 iout  dac_cell  fingers=16
xunit1   vss ibias therm1 iout  dac_cell  fingers=16
xunit0   vss ibias therm0 iout  dac_cell  fingers=16

* ----------------------------------------------------------------------------
* Binary cells, 8 4 2 1 LSB
* ----------------------------------------------------------------------------

xbin3    vss ibias bin3   iout  dac_cell  fingers=8
xbin2    vss ibias bin2   iout  dac_cell  fingers=4
xbin1    vss ibias bin1   iout  dac_cell  fingers=2
xbin0    vss ibias bin0   iout  dac_cell  fingers=1

.ends dac

* ----------------------------------------------------------------------------
* Switched cell
* ----------------------------------------------------------------------------

.subckt dac_cell vss bias sel iout fingers=1
xlower   mid  bias vss vss  sky130_fd_pr__nfet_01v8  w={0.42*fingers} l=2    nf={fingers}
+        ad={0.1218*fingers} as={0.1218*fingers} pd={2*fingers} ps={2*fingers}
xupper   drn  bias mid vss  sky130_fd_pr__nfet_01v8  w={0.42*fingers} l=0.15 nf={fingers}
+        ad={0.1218*fingers} as={0.1218*fingers} pd={2*fingers} ps={2*fingers}
xswitch  iout sel  drn vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends dac_cell
