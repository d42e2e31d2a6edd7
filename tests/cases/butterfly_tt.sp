* written by hand: butterfly deck of una_bitcell (spice/una_bitcell.spice as of the recording), tt 27 C, vdd 0.45 V; it wrote butterfly_tt.log, butterfly_hold_tt.txt, butterfly_read_tt.txt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=0.45
.include "../../spice/una_bitcell.spice"
vdd vdd 0 {vdd}
vwl wl 0 0
vwln wln 0 {vdd}
vbl bl 0 {vdd}
vin in 0 0
* A: the Q half-cell (input qb = in, output qa); B: the QB half-cell (input q = in, output qbb)
xa in qa bl wl wln vdd 0 vdd 0 una_bitcell_q
xb in qbb vdd 0 vdd 0 una_bitcell_qb
.control
set num_threads=1
dc vin 0 0.45 0.005
wrdata butterfly_hold_tt.txt v(qa) v(qbb)
alter vwl dc=0.45
dc vin 0 0.45 0.005
wrdata butterfly_read_tt.txt v(qa) v(qbb)
.endc
.end
