* ----------------------------------------------------------------------------
* pll_core.sp   Analog top of the laostep-pll core
* ----------------------------------------------------------------------------

.subckt pll_core vdd vss ref clk_out
+ bias_en band2 band1 band0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0
+ acq mode prop_en trim3 trim2 trim1 trim0
+ div_en div_restart div_gate div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0
+ loss_clear gate_en
+ refl sign early late divout loss gate_ack
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0

* ----------------------------------------------------------------------------
* Oscillator and its control
* ----------------------------------------------------------------------------

xbias     vdd vss bias_en ibias                                   bias
xdac      vdd vss ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+         bin3 bin2 bin1 bin0 iint                                dac
xctrl     vdd vss iint acq vctl                                   ctrl
xring     vdd vss vctl band2 band1 band0 tap2 tap1 tap0           ring
xtapbuf   vdd vss tap2 tap1 tap0 taps clkr1 clkr0 clkd clko       tapbuf

* ----------------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------------

xrefbuf   vdd vss ref refs refl                                   refbuf
xrefloss  vdd vss refl loss_clear loss                            refloss
xpulsegen vdd vss refl pulse                                      pulsegen

* ----------------------------------------------------------------------------
* Phase detection and proportional path
* ----------------------------------------------------------------------------

xsampling vdd vss refs taps clkr1 clkr0 divout mode vmid vs sign early late
+                                                                 sampling_path
xgm       vdd vss vs vmid early late pulse prop_en loss
+         trim3 trim2 trim1 trim0 vctl                            gm

* ----------------------------------------------------------------------------
* Divider and output
* ----------------------------------------------------------------------------

xdivider  vdd vss clkd refs div_en div_restart
+         div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0 div_gate divout
+         count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+                                                                 divider
xgate     vdd vss clko gate_en clk_out gate_ack bias_en           clockgate

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------

* estimate: refs runs about 150 um to the sampler and the divider
cw_refs   refs   vss 15f
* estimate: refl runs about 200 um to pulsegen, refloss and the logic
cw_refl   refl   vss 20f
* estimate: vctl runs about 80 um from ctrl to the ring and gm
cw_vctl   vctl   vss 8f
* estimate: vs and vmid run about 60 um to gm
cw_vs     vs     vss 6f
cw_vmid   vmid   vss 6f
* estimate: pulse runs about 60 um to gm
cw_pulse  pulse  vss 6f
* estimate: divout runs about 100 um to the window flops and the logic
cw_divout divout vss 10f
* estimate: clkd and clko run about 80 um each
cw_clkd   clkd   vss 8f
cw_clko   clko   vss 8f
* estimate: ibias runs about 100 um from bias to the dac, iint as far to ctrl
cw_ibias  ibias  vss 10f
cw_iint   iint   vss 10f
* estimate: loss runs about 150 um to gm and the logic at the core's edge
cw_loss   loss   vss 15f
* estimate: early and late run about 120 um to gm and the logic
cw_early  early  vss 12f
cw_late   late   vss 12f
* estimate: prop_en and trim run about 100 um from the core's edge to gm
cw_propen prop_en vss 10f
cw_trim3  trim3  vss 10f
cw_trim2  trim2  vss 10f
cw_trim1  trim1  vss 10f
cw_trim0  trim0  vss 10f

.ends pll_core
