* TRIM PINS
* The code's bits drive the tr pins through standard-cell buffers, as the self-test logic would.
.param trim_code=29
vtr0 tr0a 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtr1 tr1a 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtr2 tr2a 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtr3 tr3a 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtr4 tr4a 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vtr5 tr5a 0 {vdd*(floor(trim_code/32) - 2*floor(trim_code/64))}
xbtr0 tr0a 0 0 vddb vddb tr0 sky130_fd_sc_hd__buf_2
xbtr1 tr1a 0 0 vddb vddb tr1 sky130_fd_sc_hd__buf_2
xbtr2 tr2a 0 0 vddb vddb tr2 sky130_fd_sc_hd__buf_2
xbtr3 tr3a 0 0 vddb vddb tr3 sky130_fd_sc_hd__buf_2
xbtr4 tr4a 0 0 vddb vddb tr4 sky130_fd_sc_hd__buf_2
xbtr5 tr5a 0 0 vddb vddb tr5 sky130_fd_sc_hd__buf_2
