* ----------------------------------------------------------------------------
* gm.sp   Behavioural stand-in of the gated transconductor
* ----------------------------------------------------------------------------

.subckt gm vdd vss vs vmid early late pulse en loss trim3 trim2 trim1 trim0 vctl
.param gm=5.8u ifs=3.2u

btrim scale vss v = 0.5 + (8 * (v(trim3) > 0.9) + 4 * (v(trim2) > 0.9) + 2 * (v(trim1) > 0.9) + (v(trim0) > 0.9)) / 15
bgate gate vss v = (v(pulse) > 0.9) * (v(en) > 0.9) * (v(loss) < 0.9)
bforce force vss v = (v(early) > 0.9) - (v(late) > 0.9)
bout vss vctl i = v(gate) * v(scale) * (v(force) != 0 ? {ifs} * v(force) : max(min({gm} * (v(vmid) - v(vs)), {ifs}), -{ifs}))
.ends gm
