# JINSA

JINSA is a 64-word by 4-bit SRAM hard macro on IHP SG13G2. It stores the
top four bits of the cos^4 windows that feed the window DAC of a
cognitive-radio receiver, and three macros make one 11-bit word. It reads
correctly at 38.4 MHz from 1.08 V to 1.32 V and from -40 C to 125 C with one
sense-enable delay code, trimmed at wafer test. Its sense amplifier is a latch
whose PMOS gates reach the opposite output through series NMOS gated by the
bitlines, the adaptive latch resistance of the design. Its benefit is a measured
figure. On the same 40 mismatch seeds at tt, the extracted
slice's amplifier has an offset sigma of 9.57 mV, and the same amplifier with
the series devices' gates at VDD has 9.64 mV (benches sa_offset and
sa_offset_reference in the run of `.ci/run`), so in this form the latch
resistance brings no measurable benefit.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices
and the kit's standard cells. The slice of precharge, column mux, write
driver, sense amplifier and output latch is drawn by a short gdstk script,
checked in KLayout, Magic and Netgen, and simulated from its extraction in
every bench. The rest of the macro runs as schematic at transistor level in
ngspice at five corners. The real-number model (model/jinsa_model.sv) runs
in Icarus Verilog, fitted to the transistors at every corner by bench model,
which also runs its trim yield over 200 dice. The test logic is not built
yet, and signoff/pending lists it with every row still missed.

## 1 Block diagram

The macro holds 256 cells in 16 rows and 16 columns. Each data bit has one
slice of four columns with its precharge, 4:1 column mux, write driver, sense
amplifier and output latch.

```
 ADDR[5:0] DIN[3:0] WE EN             TRIM[2:0]
     |        |      |  |                 |
 +---v--------v------v--v---+ LAUNCH  +---v----------+
 | jinsa_ctrl               |-------->| jinsa_delay  |--- DLY ---+
 | input flops, SE latch,   |<----------------------------- SE --+
 | PRE_N, WLEN, YSELB, WSEL |                                    |
 +---+------------------+---+                                    |
     | RA, RAN          | PRE_N YSELB[3:0] WSEL[3:0] D[3:0] SE   |
 +---v---------+  WL  +-v-------------------------------------+  |
 | jinsa_rowdec|----->| jinsa_array  16 x 16 jinsa_bitcell    |  |
 +-------------+      +---+---------+---------+---------+-----+  |
                          | BL, BLB of four columns each           |
                      +---v---------v---------v---------v-----+  |
                      | jinsa_slice x 4                       |<-+
                      | precharge, colmux, SA, output latch   |
                      +-------------------+-------------------+
                                          v DOUT[3:0]
```

## 2 Results

The table below gives each row of the specification and of the design with
the worst figure over its corners. Every figure comes from the run of
`.ci/run` on a clean clone of this tree (`signoff run` on signoff/jinsa.toml
and signoff/slice.toml), with the drawn slice extracted in every bench, and
names its bench.

| Row | What | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|---|
| cos4_readback | cos4 window written to all 64 words and read back | at most 0 errors | 0 | tt | cos4_window | met |
| checkerboard_trimmed | checkerboard and inverse on 16 words after trim | at most 0 errors | 0 | every corner | trimmed | met |
| access_time | access time at ss_cold, code 7 (extracted slice) | at most 5 ns | 3.37 ns | ss_cold, -40 C | access_time | met |
| bitline_differential | differential at SE after trim (extracted slice) | at least 80 mV | 92.2 mV | ss_cold | trimmed | met |
| sa_offset_sigma | amplifier offset sigma, 40 samples (extracted slice) | at most 10 mV | 9.57 mV | tt | sa_offset | met |
| read_snm | read static noise margin | at least 120 mV | 164 mV | fs_hot | read_snm | met |
| read_energy | mean energy of bench read_energy's eight reads (extracted slice) | at most 2 pJ | 1.90 pJ | tt | read_energy | met |
| model_access_agreement | model against transistors, access time (model and extracted slice) | at most 15% | 13.3% | ss_cold | model | met |
| logic_bench, logic_reset | logic bench and reset test | 0 failures, 0 unknown |  |  |  | not built |
| flow rows | slack and route violations of the logic | 0 ns, 0 violations |  |  |  | not built |
| standby_leakage (stretch) | standby current at ff_hot | at most 0.5 uA | 4.06 uA | ff_hot | standby | missed |
| model_yield (stretch) | trim yield over 200 dice (model) | at least 99% | 82.5% | ss_cold | model | missed |
| sense_code0 | differential at SE at code 0 in the trim search | 0 to 15 mV | 2.83 mV to 3.43 mV | every process | trimmed | met |
| trimmed_dice_errors | two mismatch dice, each after its own trim | at most 0 errors | 0 | ss_cold | trimmed_dice | met |
| sa_offset_mean | mean offset of the same 40 samples | -5 to 5 mV | -4.47 mV | tt | sa_offset | met |
| sa_offset_reference_sigma | offset sigma with the series gates at VDD | at most 10 mV | 9.64 mV | tt | sa_offset_reference | met |
| sa_wrong_decisions | amplifier decisions after the opposite one | at most 0 | 0 | every corner | sa_decision | met |
| sa_full_levels | amplifier outputs 250 ps after SE | at most 10% from the rails | 56.2% | fs_hot | sa_decision | missed |
| cell_write_time | bitcell write | at most 1 ns | 0.46 ns | ss_cold | cell_write | met |
| cell_read_current | bitcell read current | at least 20 uA | 29.0 uA | ss_cold | cell_write | met |
| slice_write_time | write driver to 100 mV from WSEL (extracted slice) | at most 0.5 ns | 0.23 ns | ss_cold | slice_write | met |
| delay_step_spread | trim step spread | at most 20% | 18.2% | ff_hot | delay_codes | met |
| delay_monotonic | delay rises with the code | 1 | 1 | every corner | delay_codes | met |
| ctrl_register_errors | control block alone, registered inputs | at most 0 | 0 | tt, ss_cold, ff_hot | ctrl_sequence | met |
| ctrl_low_phase_errors | control block alone, pulses while CLK is low | at most 0 | 0 | tt, ss_cold, ff_hot | ctrl_sequence | met |
| cos4_pulses | wordline and SE pulses other than one a read | at most 0 | 0 | tt | cos4_window | met |
| cos4_near_trip | cells near their trip point at the first edge | at most 0 | 0 | tt | cos4_window | met |
| trimmed_pulses | the same after trim | at most 0 | 0 | every corner | trimmed | met |
| wordline_after_se | wordline low after SE | at most 300 ps | 280 ps | ss_cold | trimmed | met |
| bitline_differential_high | differential at SE after trim | at most 250 mV | 122.5 mV | tt | trimmed | met |
| top_code_differential | settled differential at SE at code 5, the top trimmed code | at most 250 mV | 231.3 mV | tt | model | met |
| die_margin_tt to die_margin_fs_hot | nominal die's worst trimmed read against the spread's need | at least 120 mV (tt, ff_hot), 131 mV (1.08 V corners) | 92.2 mV against 131 mV | ss_cold | trimmed | missed |
| spread_required_differential | nominal differential that a die's worst read needs | at most 250 mV | 168.4 mV | ss_cold | spread | met |
| hold_capture | inputs launched by kit flops on the same edge | at most 0 errors | 0 | every corner | hold | met |
| model_differential | model's differential at SE against the macro's, codes 1 and 3 (model and extracted slice) | at most 5 mV | 20.6 mV | tt | model | missed |
| model_trimmed_slow | model's nominal die after trim at the slowest corner (model) | at least 80 mV | 103.8 mV | ss_cold | model | met |
| model_decision_disagreements | planted-offset reads the model decides otherwise | at most 0 | 2 of 32 | tt | model_decision | missed |
| read_energy_worst_read | worst read of bench read_energy, address 63 (1111) after address 0 (0000), every address and DOUT bit rising (extracted slice) | at most 2 pJ | 1.989 pJ | tt | read_energy | met |
| read_energy_free_state (stretch) | read energy with no initial state in the cells | at most 2 pJ | 1.81 pJ | tt | read_energy_free | met |

The first twelve lines hold the specification's rows, the rest the design's.
Every figure comes from the clean-clone CI run of commit 44da347, except
row top_code_differential, whose settled read at code 5 comes from
`signoff sim` of bench model at each corner on commit 0f79312. That run
ended signoff/jinsa.toml with SIGNOFF FAIL, because its single read at
code 5 came right after a read at code 7 and read 259.6 mV at tt, and
signoff/slice.toml with SIGNOFF PASS (datasheet, section 4.3). Every
binding row that is built is met on the nominal die, and the sense
amplifier misses the design's full-level target. The worst read of bench
read_energy, address 63 (1111) after address 0 (0000) with every address
and DOUT bit rising, takes 1.989 pJ at tt. Row 4 is not met over mismatch.
Bench spread asks for 168.4 mV on the nominal die at ss_cold, where its
worst trimmed read is 92.2 mV, and predicts that close to half of all dice
read a worst column under 80 mV there (datasheet, section 4.5).

## 3 Set-up

The project needs the machine's `signoff` command, which judges every bench
against the locked limits. Only a run whose last line is `SIGNOFF PASS` is
signed off. It also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog 13 for the model, and Python 3 with NumPy and pytest
(matplotlib for the plots).

The main job regenerates the array netlist and the stimulus, and runs every
bench at every corner:

    make signoff

The tests of the measurement code run with:

    make test

`make check` runs both, as CI does through `.ci/run`.

The locked row sa_offset_sigma judges 40 mismatch samples, whose sigma
scatters by about a tenth from one draw to the next. `make offset` runs the
same bench over 200 samples at tt, outside CI, against the same 10 mV, and
prints the sigma of each run of 40. It takes about 66 min of CPU. On
commit 1e9219c it gave 9.49 mV over the 200 samples, and 8.28 mV to
10.71 mV for the five runs of 40 (datasheet, section 5).

## 4 Documents

The datasheet is doc/datasheet.rst. The review findings and the tests that
cover them are in doc/design_review.rst, and each design failure met so far
is in doc/design_notes.rst.
