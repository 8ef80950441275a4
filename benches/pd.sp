GATMO power-down current at the vdd, vref and ib pins

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

* The default reltol misreads sub-uA currents by percents, and trapezoidal integration leaves
* a ringing current in the ammeters after the enable pulse.
.option reltol=1e-5 method=gear

* SUPPLIES
Vdd vdd 0 {vdd}
Vdigital vdigital 0 {vdd}
Vbench vbench 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* IB BENCH MIRROR
Iref ib_ref 0 {ib}
Xib_ref ib_ref ib_ref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xib_out ib_drain ib_ref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_ib ib_drain ib 0
Cw_ib ib 0 20f

* DIGITAL INPUTS
* en runs the macro for 4 us first, so the power-down state is entered as in use.
Ven en_source 0 PWL(0 0 1u 0 1.002u {vdd} 5u {vdd} 5.002u 0)
Ren en_source en_in 1k
Xen_buffer en_in 0 0 vdigital vdigital en sky130_fd_sc_hd__buf_2
* code K = 15
Xk0_buffer vdigital 0 0 vdigital vdigital k0 sky130_fd_sc_hd__buf_2
Xk1_buffer vdigital 0 0 vdigital vdigital k1 sky130_fd_sc_hd__buf_2
Xk2_buffer vdigital 0 0 vdigital vdigital k2 sky130_fd_sc_hd__buf_2
Xk3_buffer vdigital 0 0 vdigital vdigital k3 sky130_fd_sc_hd__buf_2

* MACRO
Xmacro vdd 0 en k0 k1 k2 k3 ib vref clk_out gatmo

* CLOCK LOAD
Xclk_load clk_out 0 0 vdigital vdigital clk_load_out sky130_fd_sc_hd__clkbuf_4
Cclk_load clk_out 0 20f

.control
save i(vdd) i(vref_source) i(vm_ib)
tran 10n 25u

meas tran i_vdd avg i(vdd) from=15u to=25u
meas tran i_vref avg i(vref_source) from=15u to=25u
meas tran i_ib avg i(vm_ib) from=15u to=25u

let idd_vdd_na = -i_vdd * 1e9
let idd_vref_na = -i_vref * 1e9
let idd_ib_na = i_ib * 1e9
let idd_na = idd_vdd_na + idd_vref_na + idd_ib_na
print idd_vdd_na idd_vref_na idd_ib_na idd_na
.endc

.end
