GATMO model parameters: Out2 to Out1 gain and Out2's standing current into vin at every code, with the core loop closed at x

* CONTROLS
.param b0=0 b1=0 b2=0 b3=0 inject=0
vena ena 0 {vdd}
vdis disa 0 0
vk0 k0a 0 {vdd*b0}
vk1 k1a 0 {vdd*b1}
vk2 k2a 0 {vdd*b2}
vk3 k3a 0 {vdd*b3}
xbon ena 0 0 vddb vddb on sky130_fd_sc_hd__buf_2
xbonb disa 0 0 vddb vddb onb sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* BENCH BIAS
* Two 0.5 uA units each way, as the bias block's cmult outputs.
isrc_ref psd 0 {2*ib}
xsrc_diode psd psd vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc_out isrc psd vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
isnk_ref vddb nsd {2*ib}
xsnk_diode nsd nsd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_out isnk nsd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LADDER TAPS
eref reft 0 vref 0 0.25
rlo reft ref 106k
edn dnt 0 vref 0 0.125
rdn dnt vdn 59k

* CORE
* The pair senses x directly, so Out1 returns exactly the current injected there, as it returns the
* capacitor's current on a ramp. Out2's drains sit on a held top plate.
xgm vdd 0 x ref on onb isnk isrc fr fx gm_core
xout vdd 0 x vin fr fx fr fx vcn vcp dn2 dp2 isrc on onb k0 k1 k2 k3 out_mirror
xotan vdd 0 vdn dn2 vcn isnk on onb cascode_ota_n
xotap vdd 0 dp2 vcp isnk isrc on onb cascode_ota_p
iinject 0 x {inject}
vtop vin 0 0.5
