.subckt cadbas_ovl vdd vss out vcm vbp vbn0 rst rl rstb

* LOW CLIP COMPARATOR
* The device on out is 60 times the one on vcm, so cl rises once out lies about 4 n kT/q (0.12
* to 0.17 V) below vcm at every corner. Both carry well under a nA.
xcl0 pl vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; W/L 0.021, tens of pA at vcm
xcl1 cl out vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1 as=0.37 ad=0.37 ps=3.1 pd=3.1      ; 60 times xcl0
xclm pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; long, so the 1:1 mirror matches at tens of pA
xclo cl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; twin of xclm
xcip clb cl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; small, as cl moves only on a clip
xcin clb cl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xcip

* HIGH CLIP COMPARATOR
* Mirror image of the low one: ch falls once out lies 4 n kT/q above vcm.
xch0 ph vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1 as=0.37 ad=0.37 ps=3.1 pd=3.1      ; 60 times xch1
xch1 ch out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xcl0
xchm ph ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xclm
xcho ch ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xclm

* CLIP TIMERS
* A timer node is held at vss while out is inside the window and charges from a fixed source
* while out stays clipped, so that the runs of two chips of a strong packet (1 ms at a rail)
* never reach the trip point and a carrier does after 2 to 3 ms.
xtlr tl clb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; clears the timer within us
xtls tl clb tls vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtli tls vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 0.15 to 0.4 nA into 1.8 pF
xctl tl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xthr th ch vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58    ; as xtlr
xths th ch ths vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xthi ths vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xtli
xcth th vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, as xctl

* HOLD
* Once a timer trips, hs is pulled to vss and comes back from a fixed source, so that the stages
* stay in reset for 1 to 2.5 ms after out is back inside the window and stage 1 has settled
* before either stage lets go. A pull-up switch here would leak more than the source at ff_hot.
xop1 on1 tl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1 pd=3.1 ; two in series, each wide
xop2 ovb th on1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1 pd=3.1
xon1 ovb tl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; narrow, so the gate trips near mid-supply against the series pair
xon2 ovb th vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xon1
xoip ov ovb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum inverter, it drives one gate
xoin ov ovb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xoip
xhn hs ov vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58    ; empties hs within us
xhi hs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; 0.2 to 0.5 nA into 1.8 pF
xch hs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF sets the hold with xhi

* LOCAL RESET
* rl is rst or hs low. rstb also lets stage 1 bypass its reset gate diode outside rst.
xirp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; standard threshold for fA when off; rst is static
xirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xirp
xnp1 rl rstb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; rl drives only gates, so a small pull-up raises it within us
xnp2 rl hs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; as xnp1
xnn1 rl rstb rn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.0 pd=2.0 ; two in series, each wide
xnn2 rn1 hs vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.0 pd=2.0 ; as xnn1

.ends cadbas_ovl
