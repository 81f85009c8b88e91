* ----------------------------------------------------------------------------
* sampler.spice   Sub-sampling switches, hold caps and gated Gm
* ----------------------------------------------------------------------------

.subckt sampler vs_p vs_n trk gm_en samp_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss

* ----------------------------------------------------------------------------
* Sample and hold
* ----------------------------------------------------------------------------

* Clock complements, forced to hold and dump while samp_en is low
XMI1  trk_inv    trk        trk_stack  vss  sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  $ stacked, twice the inverter it replaces
XMI5  trk_stack  samp_en    vss        vss  sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16
XMI2  trk_inv    trk        vdd        vdd  sky130_fd_pr__pfet_01v8      w=6     l=0.15  nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ sets the sampling edge
XMI6  trk_inv    samp_en    vdd        vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* Window delay, so the Gm starts after the extracted cell's late hold
XMI11 gm_en_mid  gm_en      vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L, about 0.5 ns with XMI13 at ss_hot
XMI12 gm_en_mid  gm_en      vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMI13 gm_en_late gm_en_mid  vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMI14 gm_en_late gm_en_mid  vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMI3  gm_en_inv  gm_en_late gm_stack   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMI7  gm_stack   samp_en    vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMI4  gm_en_inv  gm_en_late vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMI8  gm_en_inv  samp_en    vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMI9  gm_on      gm_en_inv  vss        vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMI10 gm_on      gm_en_inv  vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Bootstrapped switches, closed while trk is high
* The gate rides a precharged capacitor about vdd above the input, so the
* switch keeps its drive at the buffer's 1.1 V common mode. The PMOS devices
* that touch the top plate sit in wells tied to it, which reaches vdd + vs.
XMW1  vh_p       gate_p     vs_p       vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ sets the track pole with the hold cap
XMW2  vh_n       gate_n     vs_n       vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
XMW3  vh_p       trk_inv    vh_p       vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ dummy, as wide as the switch
XMW4  vh_n       trk_inv    vh_n       vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
XCB1  top_p      bottom_p   sky130_fd_pr__cap_mim_m3_1  w=12   l=12   $ 288 fF, sized on the extracted cell's boost routes
XCB2  top_n      bottom_n   sky130_fd_pr__cap_mim_m3_1  w=12   l=12
XMK1  bottom_p   gate_p     vs_p       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ bottom plate to the input in track
XMK2  bottom_n   gate_n     vs_n       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK3  bottom_p   trk_inv    vss        vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ bottom plate to ground in hold
XMK4  bottom_n   trk_inv    vss        vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK5  top_p      gate_p     vdd        top_p  sky130_fd_pr__pfet_01v8    w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ top plate to vdd in hold
XMK6  top_n      gate_n     vdd        top_n  sky130_fd_pr__pfet_01v8    w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK7  gate_p     control_p  top_p      top_p  sky130_fd_pr__pfet_01v8    w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ top plate to gate in track, weak against the discharge
XMK8  gate_n     control_n  top_n      top_n  sky130_fd_pr__pfet_01v8    w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMK9  control_p  trk        enable_p   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ outruns XMK11 at the track start, stacked
XMK17 enable_p   samp_en    bottom_p   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ keeps the gate off while samp_en is low
XMK10 control_n  trk        enable_n   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMK18 enable_n   samp_en    bottom_n   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMK11 control_p  gate_p     top_p      top_p  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ turns XMK7 off once the gate falls
XMK12 control_n  gate_n     top_n      top_n  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMK13 gate_p     vdd        cascode_p  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ keeps vdd + vs off XMK15
XMK14 gate_n     vdd        cascode_n  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMK15 cascode_p  trk_inv    vss        vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ gate discharge, the sampling edge
XMK16 cascode_n  trk_inv    vss        vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* Hold capacitors
XC1   vh_p       vss        sky130_fd_pr__cap_mim_m3_1  w=5.3  l=5.3  $ 60 fF at tt, 51 fF at ff_cold
XC2   vh_n       vss        sky130_fd_pr__cap_mim_m3_1  w=5.3  l=5.3

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------

* Bias mirror
XMB1  ibias      ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=10    l=1     nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 20 uA from the constant-gm bias
XMT1  source_p   ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 16 uA a side, wide to stay saturated near 0.3 V
XMT2  source_n   ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* Degenerated input pair
* The tails' output conductance adds a Gm that no code sets. At ss_hot the buffer
* holds a 0.92 V common mode, so LVT devices keep the sources high enough.
XMG1  drain_p    vh_p       source_p   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ source follows the gate, chain sets Gm
XMG2  drain_n    vh_n       source_n   vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* Degeneration chain, coarse trim
* The chain is res_high_po like the loop filter resistor, so Gm R holds over the
* corners. Segment j is shorted once the coarse code (trim4 to trim2) exceeds j,
* which gives coarse steps of 1.2x.
* Segment lengths were fitted in a DC sweep of all 32 codes.
XRB1  source_p   chain0     vss             sky130_fd_pr__res_high_po    w=0.35  l=22.78
XR0   chain0     chain1     vss             sky130_fd_pr__res_high_po    w=0.35  l=48.04
XR1   chain1     chain2     vss             sky130_fd_pr__res_high_po    w=0.35  l=37.31
XR2   chain2     chain3     vss             sky130_fd_pr__res_high_po    w=0.35  l=29.04
XR3   chain3     chain4     vss             sky130_fd_pr__res_high_po    w=0.35  l=22.95
XR4   chain4     chain5     vss             sky130_fd_pr__res_high_po    w=0.35  l=18.26
XR5   chain5     chain6     vss             sky130_fd_pr__res_high_po    w=0.35  l=14.68
XR6   chain6     chain7     vss             sky130_fd_pr__res_high_po    w=0.35  l=11.83
XRB2  source_n   chain7     vss             sky130_fd_pr__res_high_po    w=0.35  l=22.78
XMC0  chain0     therm0     chain1     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC1  chain1     therm1     chain2     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC2  chain2     therm2     chain3     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC3  chain3     trim4      chain4     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC4  chain4     therm4     chain5     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC5  chain5     therm5     chain6     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC6  chain6     therm6     chain7     vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Thermometer decode
* therm0 = trim4 | trim3 | trim2
XMU1  therm0_stack1  trim4         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU2  therm0_stack2  trim3         therm0_stack1  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU3  therm0_inv     trim2         therm0_stack2  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU4  therm0_inv     trim4         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU5  therm0_inv     trim3         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU6  therm0_inv     trim2         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU7  therm0         therm0_inv    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU8  therm0         therm0_inv    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* therm1 = trim4 | trim3
XMU9  therm1_stack   trim4         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU10 therm1_inv     trim3         therm1_stack   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU11 therm1_inv     trim4         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU12 therm1_inv     trim3         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU13 therm1         therm1_inv    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU14 therm1         therm1_inv    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* therm2 = trim4 | (trim3 & trim2)
XMU15 therm2_stack   trim4         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU16 therm2_inv     trim3         therm2_stack   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU17 therm2_inv     trim2         therm2_stack   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU18 therm2_inv     trim3         therm2_series  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU19 therm2_series  trim2         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU20 therm2_inv     trim4         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU21 therm2         therm2_inv    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU22 therm2         therm2_inv    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* therm4 = trim4 & (trim3 | trim2)
XMU23 therm4_series  trim3         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU24 therm4_inv     trim2         therm4_series  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU25 therm4_inv     trim4         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU26 therm4_inv     trim4         therm4_stack   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU27 therm4_stack   trim3         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU28 therm4_stack   trim2         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU29 therm4         therm4_inv    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU30 therm4         therm4_inv    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* therm5 = trim4 & trim3
XMU31 therm5_inv     trim4         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU32 therm5_inv     trim3         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU33 therm5_inv     trim4         therm5_stack   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU34 therm5_stack   trim3         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU35 therm5         therm5_inv    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU36 therm5         therm5_inv    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* therm6 = trim4 & trim3 & trim2
XMU37 therm6_inv     trim4         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU38 therm6_inv     trim3         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU39 therm6_inv     trim2         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU40 therm6_inv     trim4         therm6_stack1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU41 therm6_stack1  trim3         therm6_stack2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU42 therm6_stack2  trim2         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU43 therm6         therm6_inv    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMU44 therm6         therm6_inv    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Diode loads, fine trim
* A finger switched in lowers the output mirror ratio, so trim1 and trim0 high
* raise Gm. The fingers add 5% and 11% to the load, which gives three fine steps
* of 4.4 to 4.8% inside each coarse step.
XML1  drain_p    drain_p    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=10.5  l=1     nf=7  ad=1.74   as=1.74   pd=14.32  ps=14.32  $ weak inversion, L 1 settles in about 1 ns
XML2  drain_n    drain_n    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=10.5  l=1     nf=7  ad=1.74   as=1.74   pd=14.32  ps=14.32
XMF1  drain_p    drain_p    fine_p0    vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.525 l=1     nf=1  ad=0.1522 as=0.1522 pd=1.63   ps=1.63
XMF2  drain_p    drain_p    fine_p1    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.13  l=1     nf=1  ad=0.3277 as=0.3277 pd=2.84   ps=2.84
XMF3  drain_n    drain_n    fine_n0    vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.525 l=1     nf=1  ad=0.1522 as=0.1522 pd=1.63   ps=1.63
XMF4  drain_n    drain_n    fine_n1    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.13  l=1     nf=1  ad=0.3277 as=0.3277 pd=2.84   ps=2.84
XMS1  fine_p0    trim0      vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMS2  fine_p1    trim1      vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMS3  fine_n0    trim0      vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMS4  fine_n1    trim1      vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Output mirrors, push and pull at 0.21 to 0.24 of the diode loads
* Push and pull are drawn as equal units in common centroid. The pull mirror node
* runs at four times the output current, so it settles within the gm_en window
* in spite of its routes, and XMO4 takes a quarter of it.
XMO1A mirror     drain_p    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=1     nf=4  ad=0.725  as=1.0875 pd=6.16   ps=9.24   $ four units of XMO2A, feeds the fast mirror node
XMO2A push       drain_n    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=1     nf=1  ad=0.3625 as=0.3625 pd=3.08   ps=3.08
XMO2B push       drain_n    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=1     nf=1  ad=0.3625 as=0.3625 pd=3.08   ps=3.08
XMO1B mirror     drain_p    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=1     nf=4  ad=0.725  as=1.0875 pd=6.16   ps=9.24
XMO3A mirror     mirror     vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=4  ad=0.29   as=0.435  pd=3.16   ps=4.74   $ four units of XMO4A, for the gm of the mirror node
XMO4A pull       mirror     vss        vss  sky130_fd_pr__nfet_01v8      w=0.5   l=1     nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMO4B pull       mirror     vss        vss  sky130_fd_pr__nfet_01v8      w=0.5   l=1     nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMO3B mirror     mirror     vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=4  ad=0.29   as=0.435  pd=3.16   ps=4.74

* Steering to vctrl or dump
XMD1  push       gm_on      vctrl      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ 4 uA, small for low feedthrough
XMD2  push       gm_en_inv  vctrl      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD3  push       gm_en_inv  dump       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD4  push       gm_on      dump       vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD5  pull       gm_on      vctrl      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD6  pull       gm_en_inv  vctrl      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD7  pull       gm_en_inv  dump       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMD8  pull       gm_on      dump       vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Dump follower
* ----------------------------------------------------------------------------

* The dump node follows vctrl so that push and pull see no step when gm_en rises.
* Two five-transistor OTAs with tied outputs cover vctrl from 0.3 to 1.5 V.
XMT3  ota_n_tail ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 16 uA, sinks the 8 uA worst dump current
XMA1  ota_n_load vctrl      ota_n_tail vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMA2  dump       dump       ota_n_tail vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMA3  ota_n_load ota_n_load vdd        vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMA4  dump       ota_n_load vdd        vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMT4  bias_p     ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMT5  bias_p     bias_p     vdd        vdd  sky130_fd_pr__pfet_01v8      w=8     l=1     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMT6  ota_p_tail bias_p     vdd        vdd  sky130_fd_pr__pfet_01v8      w=8     l=1     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMA5  ota_p_load vctrl      ota_p_tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMA6  dump       dump       ota_p_tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMA7  ota_p_load ota_p_load vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMA8  dump       ota_p_load vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends sampler
