GATMO power-down current at the vdd, vref and ib pins

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

* The default reltol misreads sub-uA currents by percents, and trapezoidal integration leaves
* a ringing current in the ammeters after the enable pulse.
.option reltol=1e-5 method=gear

.include "supplies.spice"
.include "trim_pins.spice"

* DIGITAL INPUTS
* en runs the macro for 4 us first, so the power-down state is entered as in use.
Ven en_source 0 PWL(0 0 1u 0 1.002u {vdd} 5u {vdd} 5.002u 0)
Ren en_source en_in 1k
Xen_buffer en_in 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
* code K = 15
Xk0_buffer vddb 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
Xk1_buffer vddb 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
Xk2_buffer vddb 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
Xk3_buffer vddb 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO
Xmacro vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo

* CLOCK LOAD
Xclk_load clk_out 0 0 vddb vddb clk_load_out sky130_fd_sc_hd__clkbuf_4
Cclk_load clk_out 0 20f

.control
save i(vdd) i(vref_source) i(vib)
tran 10n 25u

meas tran i_vdd avg i(vdd) from=15u to=25u
meas tran i_vref avg i(vref_source) from=15u to=25u
meas tran i_ib avg i(vib) from=15u to=25u

let idd_vdd_na = -i_vdd * 1e9
let idd_vref_na = -i_vref * 1e9
let idd_ib_na = i_ib * 1e9
let idd_na = idd_vdd_na + idd_vref_na + idd_ib_na
print idd_vdd_na idd_vref_na idd_ib_na idd_na
.endc

.end
