* bias_generator_hand: the bias generator as one flat cell, reference and tile, for the crosscheck bench
* Typed by hand from rusticbias/blocks/reference_sizes.toml and the connection lists of the reference and the
* tile at commit 0218208; the generator's netlist was not copied. Sizes are per finger in um, and m= counts the
* fingers or units of one kit device. Each self-cascode unit has its own inner node, named after the unit.
* Edited by hand for the core of 16 fingers of 20/2 um with K = 8 (R_P of five 38.26 um segments, 28 I_P and
* 4 I_C fingers a copy), from the sizes file that the sizing script wrote for it.
* Edited by hand for the start-up's line monitor, in series with the sense device, and the hold of the injector
* signal (a 0.42/19 um pull-down and 2 x 20/10 um of NMOS gate).
* Edited by hand for the sense pair of 4 x 2/1 um each and the copy of the ng line (1/5 um nfet into a 2/1 um pfet
* diode, mirrored onto sn by 2 x 2/1 um).

.subckt bias_generator_hand vdd vss isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3

* REFERENCE: PTAT CORE
Xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=16
Xmn1s mn1_mid ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 m=8
Xmn1d pg ng mn1_mid vss sky130_fd_pr__nfet_01v8 W=16 L=8 m=8
Xrp0 vdd rp_1 vss sky130_fd_pr__res_high_po_0p35 L=38.26
Xrp1 rp_1 rp_2 vss sky130_fd_pr__res_high_po_0p35 L=38.26
Xrp2 rp_2 rp_3 vss sky130_fd_pr__res_high_po_0p35 L=38.26
Xrp3 rp_3 rp_4 vss sky130_fd_pr__res_high_po_0p35 L=38.26
Xrp4 rp_4 s vss sky130_fd_pr__res_high_po_0p35 L=38.26
Xmpk k pg s s sky130_fd_pr__pfet_01v8 W=20 L=2 m=128
Xmpkc ng pcb k vdd sky130_fd_pr__pfet_01v8 W=10 L=0.25 m=12
Xmn2s mn2_mid ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 m=8
Xmn2d ng ng mn2_mid vss sky130_fd_pr__nfet_01v8 W=16 L=8 m=8

* REFERENCE: CASCODE BIAS
Xmpb pcb pcb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
Xmnbs mnb_mid ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 m=8
Xmnbd pcb ng mnb_mid vss sky130_fd_pr__nfet_01v8 W=16 L=8 m=8

* REFERENCE: CTAT PATH
Xmpe e pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=16
Xq1 vss vss e sky130_fd_pr__pnp_05v5_W0p68L0p68
Xma1 m1 e t vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=2
Xma2 o1 f t vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=2
Xml1 m1 m1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xml2 o1 m1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xmts mt_mid ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 m=2
Xmtd t ng mt_mid vss sky130_fd_pr__nfet_01v8 W=16 L=8 m=2
Xms2 mcg o1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=2
Xmk2s mk2_mid ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 m=4
Xmk2d mcg ng mk2_mid vss sky130_fd_pr__nfet_01v8 W=16 L=8 m=4
Xcc z mcg sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
Xrz0 z rz_1 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz1 rz_1 rz_2 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz2 rz_2 rz_3 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz3 rz_3 rz_4 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz4 rz_4 rz_5 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz5 rz_5 rz_6 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz6 rz_6 rz_7 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz7 rz_7 rz_8 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz8 rz_8 rz_9 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz9 rz_9 rz_10 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xrz10 rz_10 o1 vss sky130_fd_pr__res_high_po_0p35 L=36.34
Xmc c mcg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=16
Xmcc f pcb c vdd sky130_fd_pr__pfet_01v8 W=10 L=0.25 m=12
Xrc0 f rc_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=39.26
Xrc1 rc_1 rc_2 vss sky130_fd_pr__res_xhigh_po_0p35 L=39.26
Xrc2 rc_2 rc_3 vss sky130_fd_pr__res_xhigh_po_0p35 L=39.26
Xrc3 rc_3 rc_4 vss sky130_fd_pr__res_xhigh_po_0p35 L=39.26
Xrc4 rc_4 vss vss sky130_fd_pr__res_xhigh_po_0p35 L=39.26

* REFERENCE: DECOUPLING
Xcdpg pg vdd sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2
Xcdmcg mcg vdd sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2
Xcdpcb pcb vdd sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2
Xcdng ng vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2

* REFERENCE: START-UP SENSE, LINE MONITOR, NG COPY, INVERTERS, HOLD, INJECTORS AND PRESET GATES
Xmsd sn ng sx vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=4
Xmsm sx pm vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=4
Xmpm pm pg vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=2
Xmnm pm pm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4
Xmnq nq ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5
Xmpq nq nq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
Xmpo sn nq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=2
Xmi1p snb sn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
Xmi1n snb sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
Xmi2p sna snb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
Xmi2n sna snb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=19
Xmch vss sna vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 m=2
Xmij1 pg sna vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
Xmij2 pcb sna vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2
Xmtn1 mcg sna pg vss sky130_fd_pr__nfet_01v8 W=12 L=0.5
Xmtp1 mcg snb pg vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5
Xmtn2 z sna m1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5
Xmtp2 z snb m1 vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5

* REFERENCE: START-UP PULL-UP CHAIN, VDD TO SN
Xmpu0 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu1 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu2 pu3 vss pu2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu3 pu4 vss pu3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu4 pu5 vss pu4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu5 pu6 vss pu5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu6 pu7 vss pu6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu7 pu8 vss pu7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu8 pu9 vss pu8 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu9 pu10 vss pu9 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu10 pu11 vss pu10 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu11 pu12 vss pu11 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu12 pu13 vss pu12 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu13 pu14 vss pu13 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu14 pu15 vss pu14 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu15 pu16 vss pu15 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu16 pu17 vss pu16 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu17 pu18 vss pu17 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu18 pu19 vss pu18 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu19 pu20 vss pu19 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu20 pu21 vss pu20 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu21 pu22 vss pu21 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu22 pu23 vss pu22 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu23 pu24 vss pu23 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu24 pu25 vss pu24 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu25 pu26 vss pu25 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu26 pu27 vss pu26 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu27 pu28 vss pu27 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu28 pu29 vss pu28 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu29 pu30 vss pu29 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu30 pu31 vss pu30 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu31 pu32 vss pu31 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu32 pu33 vss pu32 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu33 pu34 vss pu33 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu34 pu35 vss pu34 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu35 pu36 vss pu35 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu36 pu37 vss pu36 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu37 pu38 vss pu37 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu38 pu39 vss pu38 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu39 pu40 vss pu39 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu40 pu41 vss pu40 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu41 pu42 vss pu41 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu42 pu43 vss pu42 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu43 pu44 vss pu43 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu44 pu45 vss pu44 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu45 pu46 vss pu45 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu46 pu47 vss pu46 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu47 pu48 vss pu47 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu48 pu49 vss pu48 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu49 pu50 vss pu49 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu50 pu51 vss pu50 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu51 pu52 vss pu51 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu52 pu53 vss pu52 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu53 pu54 vss pu53 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu54 pu55 vss pu54 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu55 pu56 vss pu55 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu56 pu57 vss pu56 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu57 pu58 vss pu57 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu58 pu59 vss pu58 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu59 pu60 vss pu59 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu60 pu61 vss pu60 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu61 pu62 vss pu61 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu62 pu63 vss pu62 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu63 pu64 vss pu63 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu64 pu65 vss pu64 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu65 pu66 vss pu65 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu66 pu67 vss pu66 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu67 pu68 vss pu67 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu68 pu69 vss pu68 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu69 pu70 vss pu69 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu70 pu71 vss pu70 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu71 pu72 vss pu71 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu72 pu73 vss pu72 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu73 pu74 vss pu73 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu74 pu75 vss pu74 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu75 pu76 vss pu75 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu76 pu77 vss pu76 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu77 pu78 vss pu77 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu78 pu79 vss pu78 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu79 pu80 vss pu79 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu80 pu81 vss pu80 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu81 pu82 vss pu81 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu82 pu83 vss pu82 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu83 pu84 vss pu83 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu84 pu85 vss pu84 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu85 pu86 vss pu85 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu86 pu87 vss pu86 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu87 pu88 vss pu87 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu88 pu89 vss pu88 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu89 pu90 vss pu89 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu90 pu91 vss pu90 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu91 pu92 vss pu91 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu92 pu93 vss pu92 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu93 pu94 vss pu93 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu94 pu95 vss pu94 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu95 pu96 vss pu95 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu96 pu97 vss pu96 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu97 pu98 vss pu97 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu98 pu99 vss pu98 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
Xmpu99 sn vss pu99 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1

* TILE: COPIES OF THE I_P LINE, 28 FINGERS EACH
Xmpg_sum sc pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=28
Xmpg_src0 isrc0 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=28
Xmpg_src1 isrc1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=28
Xmpg_src2 isrc2 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=28
Xmpg_src3 isrc3 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=28

* TILE: COPIES OF THE M_C LINE, 4 FINGERS EACH
Xmmcg_sum sc mcg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=4
Xmmcg_src0 isrc0 mcg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=4
Xmmcg_src1 isrc1 mcg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=4
Xmmcg_src2 isrc2 mcg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=4
Xmmcg_src3 isrc3 mcg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 m=4

* TILE: SUMMING CASCODE, DIODE AND SINKS
Xmcas sum pcb sc vdd sky130_fd_pr__pfet_01v8 W=10 L=0.25 m=24
Xmsum sum sum vss vss sky130_fd_pr__nfet_01v8 W=3 L=10 m=4
Xmsnk0 isnk0 sum vss vss sky130_fd_pr__nfet_01v8 W=3 L=10 m=4
Xmsnk1 isnk1 sum vss vss sky130_fd_pr__nfet_01v8 W=3 L=10 m=4
Xmsnk2 isnk2 sum vss vss sky130_fd_pr__nfet_01v8 W=3 L=10 m=4
Xmsnk3 isnk3 sum vss vss sky130_fd_pr__nfet_01v8 W=3 L=10 m=4

* TILE: DECOUPLING
Xctpg pg vdd sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2
Xctmcg mcg vdd sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2
Xctpcb pcb vdd sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2
Xctsum sum vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=2

.ends bias_generator_hand
