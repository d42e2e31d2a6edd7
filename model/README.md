# model/: the real-number SystemVerilog model of una-sram

A behavioural model of the 256-bit (16 x 16) macro for records too long for the transistors: the
function of the pins, and the read and write timing as equations whose parameters come from block
simulations at the corner wanted. Icarus Verilog 13 (`iverilog -g2012`) runs it.

| file | block |
|---|---|
| una_sram_model.sv | top: the pins of `una_sram` in its order (clk, wr_en, a[3:0], din[15:0], trim[2:0], dout[15:0]); vdd is the parameter VDD_V, vss implied |
| una_model_array.sv | the 16 x 16 cells |
| una_model_read.sv | read path: WL, bitline, read buffer |
| una_model_write.sv | write path: write-phase WL, flip, generator settled |
| una_model_check.sv | input setup/hold check; the words whose data is unknown |
| tb_una_sram.sv | checkerboard and inverse, read access, write time, bit errors |
| tb_timing.sv | the cases of the timing check |
| tb_march.sv, tb_random.sv | March C-, 100000 random cycles |

## Operation

clk low: precharge, dout = 1 (BL at vdd, dout = Q follows BL). clk high, wr_en 0: dout is X until
t_read after clk rises, then the addressed word; a read slower than the clk-high phase leaves dout
X for the cycle. clk high, wr_en 1: the word takes din t_write after clk rises if clk is still
high then, else it is X (a failed write is unknown, not kept); dout follows the written word from
then on. A word never written is X.

Inputs must be stable from 1 us before clk rises to 1 us after it falls. A move inside that window:
wr_en makes the addressed word(s) X and dout X; a, in an access that may write, makes every word X
(the static decode may pass through any row), in a read only dout X; din, in an access that may
write, makes the addressed word X. After a read's falling clk a move has no effect. The rules are
in the header of una_model_check.sv.

## Equations (times in ns, from clk 50%)

    t_read  = T_WL_NS + t_bl + T_BUF_NS
    t_bl    = C_BL_FF * (VDD_V - V_TRIP_V) / I_READ_NA        fF * V / nA = us (x 1000 -> ns)
    t_write = T_WLW_NS + T_FLIP_NS
    written only if  t_write < clk-high time
    settled (reported)  <=>  T_SETTLE_NS <= T_SETUP_NS + T_WLW_NS + T_FLIP_NS

The settling condition: the generator starts when wr_en rises, at least T_SETUP_NS (1 us) before
clk, and T_FLIP_NS is measured on settled levels, so it holds if they have settled by the flip. The
model reports the condition and does not change the write on it: a level still moving changes the
flip time, not the data, and the transistors' own row (generator_startup) holds the settling. A net
read current that is not positive, or V_TRIP_V at or above VDD_V, never completes a read.

## Parameters and the block simulation that gives each

The model bench (`python3 -m una model`, una/model.py; bench `model` in signoff/una_sram.toml) runs
these block simulations at the sign-off point, on signoff's header and netlist (the column
extracted), and passes the results to tb_una_sram with -P:

| parameter | unit | meaning | block simulation |
|---|---|---|---|
| VDD_V | V | supply | the point |
| T_WL_NS | ns | the WL's effective opening in a read: clk 50% to the time at which a WL stepped to vdd would have drawn the charge that the read cell drew by 4.9 us (in subthreshold the cell's current follows its WL exponentially, so WL at 50% opens little) | benches/model_predec.sp: una_predec with row 5 of real cells, the 16 columns' una_colpre and una_wdrv, column 0's BL held at vdd |
| T_WLW_NS | ns | clk 50% to WL 50%, write | benches/model_predec.sp, write cycle |
| T_FLIP_NS | ns | WL 50% to the written cell's Q/QB crossing, writing 1 on the assist rail (hd_bias held at 90 mV) | benches/model_predec.sp, write cycle, column 1 |
| I_READ_NA | nA | net read current: what the column draws from BL in the hardest read of 0 (the cell's read current less the leakage of the 15 off TGs storing 1, the keeper, precharge and write driver), as the harmonic mean over the swing from vdd to V_TRIP_V, so that t_bl is exact for that current-voltage curve | benches/model_column.sp: the extracted una_column, BL swept by a bench source, DC |
| C_BL_FF | fF | BL capacitance at 0.8 vdd | benches/model_column.sp, AC at 1 MHz |
| V_TRIP_V | V | BL level at which dout crosses vdd/2 | benches/model_column.sp, DC |
| T_BUF_NS | ns | BL at V_TRIP_V to dout 50% (20 fF), BL ramped at the read's rate | benches/model_buffer.sp: the extracted una_column |
| T_SETTLE_NS | ns | gen_en rising to hd_bias within 10 mV of its final level, cold generator, held code | benches/hdbias.sp (settle_us) |
| T_SETUP_NS, T_HOLD_NS | ns | input setup and hold, 1000 each | architecture |

The benches' defaults are placeholders with no measured meaning; the caller gives the values. The
trim pins have no effect in the model: each parameter is measured with the corner's code held.

## Running

    make -C model check     # tb_una_sram with the default parameters, then tb_timing
    make -C model march     # build/model/march.log
    make -C model random    # build/model/random.log
    make -C model parse     # yosys read_slang --ignore-timing of the design modules
    make -C model check PARAMS='I_READ_NA=12.5 T_WL_NS=410'   # each NAME=VALUE -> -P tb_<bench>.NAME=VALUE

By hand, from the project root (Icarus 13 takes real values through -P):

    iverilog -g2012 -s tb_una_sram -P tb_una_sram.I_READ_NA=12.5 -P tb_una_sram.C_BL_FF=36.5 \
        -o build/model/tb_una_sram.vvp model/tb_una_sram.sv model/una_sram_model.sv model/una_model_*.sv
    vvp -n build/model/tb_una_sram.vvp

tb_una_sram ends with these lines and exits non-zero ($fatal) on any bit error, any X/Z on dout
after the reset writes, a dout not 1 in precharge, an access not complete while clk is high (whose
figure line is then left out) or a parameter out of range:

    model_read_access_us = 0.625000
    model_write_time_us = 0.500000
    model_bit_errors = 0

Synthesis: `read_slang` without `--ignore-timing` stops at the two real-valued delays
("unsynthesizable timing control"); they are the model's timing and have no hardware equivalent.
With `--ignore-timing` the hierarchy elaborates with no error or warning; una_model_check (a
timing check, written with $realtime) reports nothing under SYNTHESIS.

## Recorded runs

With the parameters that the model bench measured at a point (run [M] of README.md: `signoff sim
signoff/una_sram.toml model --corner tt,ss,ff,sf,fs --out build/signoff/model_all`, 2026-12-24
05:34 UTC), Icarus Verilog 13.0, 2026-12-24 05:50 UTC:

| command | parameters (run [M]) | what ran | result |
|---|---|---|---|
| `make model-march MODEL_RUN=build/signoff/model_all/spec/model/tt_temp_0_vdd_0.45` | tt 0 C 0.45 V: C_BL 34.2 fF, I_READ 31.3 nA, V_TRIP 0.302 V, T_WL 377 ns, T_BUF 296 ns, T_WLW 541 ns, T_FLIP 1451 ns | March C- {up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)} over the 16 words, each word's background derived from its address ({a, ~a, 8'h5a}) and its inverse: 160 cycles, 80 reads, 80 writes | march_bit_errors = 0, no X/Z |
| `make model-random MODEL_RUN=build/signoff/model_all/spec/model/tt_temp_0_vdd_0.45` | as above | 16 reset writes and 100000 random cycles, seed 20261224: 50141 reads, 49875 writes | random_bit_errors = 0, no X/Z; 9.6 s |
| `make model-march MODEL_RUN=build/signoff/model_all/spec/model/ss_temp_70_vdd_0.45` | ss 70 C 0.45 V: C_BL 35.9 fF, I_READ 58.1 nA, V_TRIP 0.302 V, T_WL 206 ns, T_BUF 161 ns, T_WLW 288 ns, T_FLIP 829 ns | March C- as above | march_bit_errors = 0, no X/Z |
| `make model-random MODEL_RUN=build/signoff/model_all/spec/model/ss_temp_70_vdd_0.45` | as above | 100000 random cycles as above | random_bit_errors = 0, no X/Z; 8.4 s |
| `make -C model check` | the placeholders | tb_una_sram (96 cycles) and tb_timing (49 cases) | 0 bit errors; 0 cases failed |

These records show the model's function with the block simulations' timing of those points: every
access and write completes inside its clk-high phase (2.5 us), so no word is unknown. They are
records of the model, not of the transistors: the model's timing is held to the transistors by
the row model_read_access (doc/datasheet.md, section 6).
