# Potentiostat current-to-digital channel

This is one channel of a potentiostat current-to-digital converter for dopamine sensing with a carbon-fibre electrode, in SKY130. A control amplifier holds the electrode at its redox potential, and a current-mode, first-order delta-sigma loop with time-modulated feedback turns the electrode current into a bitstream at a 1 MHz loop rate. Matched 600 nA source and sink copies of the reference current are steered into the working electrode for all 32 clock periods of a loop period in range A (±600 nA full scale) or for one period in range B (±18.75 nA). The range changes only the logic.

```
 vredox ──►┌──────────┐ ce     Randles cell (bench)          we
    re ───►│ ctrl_amp ├──►──[5k]──┬─[500p ∥ 20M]──┬───────────┬─────────────┐
           └──────────┘ (re = ce)                 ┌─ core ───┴─────────────┴────────────┐
  iref ──────────────────────────────────────────►│ gated_ref ─► integrator ─► comparator │
         ┌──────┐ vwe = 2·vredox, vdump, ib ─────►│   (level shifters)                  │
         │ bias │                                 └───▲──────────────────────────┬──────┘
         └──────┘           gate_src gate_snk strobe int_rst                     comp
  clk rst_n range_b alt_test ──► conv_ctrl (SystemVerilog) ──► bit_out bit_valid overload
```

The bench cell's 20 Mohm is a plain resistor, which carries about 50 nA at the 1.0 V cell potential. The rows' currents include it (a +250 nA run has a 200 nA source), and range B, whose full scale is 18.75 nA, is run with the zero-current input. That input is the 500 pF double layer alone from `we` to ground, with a bench source where a row names a current. The exceptions are the range B overload rows, which use the cell's 50 nA to overload the range, and the noise row with the cell, in which a bench source carries that 50 nA. In reset with the 500 pF zero-current input the integrator's phase margin is below 45 deg.

The bitstream estimate after N loop periods is I = 600 nA · (2·N1/N − 1) · g/32, where N1 counts the ones and g is 32 in range A and 1 in range B. Anodic current leaves the channel at `we` and reads positive.

## Blocks

| Block | File | Topology |
|---|---|---|
| `ctrl_amp` | `circuits/ctrl_amp.sp` | Two-stage Miller op-amp, PMOS input pair, class-AB output with a floating control pair |
| `integrator` | `circuits/integrator.sp` | Two-stage Miller OTA with NMOS input pair, 10 pF MIM feedback capacitor, two-step reset through 285 kohm then 55 kohm of poly |
| `comparator` | `circuits/comparator.sp` | Cascoded NMOS preamplifier comparing `int_out` with `we`, StrongARM latch, NOR SR latch, 5 V inverter on dvdd to the logic |
| `gated_ref` | `circuits/gated_ref.sp` | Cascoded NMOS sink copy and wide-swing cascoded PMOS source copy of `iref`, four equal PMOS steering switches, each opened by its own inverter, 50 ns RC (3.65 pF, 13 kohm) into `we` |
| `level_shift` | `circuits/level_shift.sp` | Cross-coupled PMOS pair with NMOS pull-downs, powering up with its output low |
| `bias` | `circuits/bias.sp` | Beta-multiplier reference with start-up, gain-of-two `vwe` amplifier with equal poly resistors, `vdump` follower with 20 pF decoupling |
| `core` | `circuits/core.sp` | Integrator, comparator, gated reference and level shifters |
| `channel` | `circuits/channel.sp` | The analog blocks with the conversion control in d_cosim and kit cells at the logic boundary |
| `conv_ctrl` | `rtl/conv_ctrl.sv` | Loop counter, gate windows, strobe (none while the integrator is held in reset), 64-period integrator reset, overload after 32 equal bits in range A and 12 in range B |

The conversion control and its testbench are in `rtl/` and `tb/`. The benches are plain ngspice decks in `benches/`, with post-scripts for the loop and zero-input measurements in `benches/measure.py`. The design review is in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

## Results

The figures come from the clean-clone CI run (`.ci/run`) of commit 56b3035, at the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, 0 C) and ff_hot (ff, 3.6 V, 70 C). The core, the control amplifier and the bias are drawn, and every bench that places one of them simulates its extraction with capacitance, without its shorted dummies (`make simulated`); the kit's logic cells at the boundary are their SPICE netlists, and the benches of the core's parts (integrator, comparator, gated reference, level shifter) simulate those parts' schematics. The model's rows come from the errors-and-noise model with its parameters from block runs on the extracted blocks at the same corner, and the logic's from the routed netlist. The datasheet (`doc/datasheet.rst`) gives the same run's figures as min, typical and max. Mismatch rows use 30 fixed-seed samples at tt.

| Row | Limit | Result (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| Bitstream error at +250 nA, range A, 256 cycles | ±1.5 %FS | −0.26 %FS | tt | extracted blocks | met |
| Bitstream error at +400 nA, range A, 256 cycles (the model bench's transistor loop) | ±2.5 %FS | +0.53 %FS | ss_cold | extracted blocks | met at all corners |
| Bitstream error at −400 nA, range A, 256 cycles (the same) | ±2.5 %FS | −0.55 %FS | tt | extracted blocks | met at all corners |
| Zero-input error, range B, before trim, without mismatch, each corner at 70 C | ±250 pA | +9.2 pA | ff_hot | extracted blocks | met at all corners |
| Input-referred noise, range B, 1 to 100 Hz (estimate from .noise) | 5 pA rms | 2.02 pA rms | ss_cold | extracted blocks | met, without the poly resistors' flicker |
| The same with the cell returned to `ce` through the control amplifier (project row) | 5 pA rms | 2.35 pA rms | ss_cold | extracted blocks | met |
| Control-amplifier offset, mean ±3 sigma | ±15 mV | −7.5 to +4.6 mV | tt | extracted control amplifier | met |
| Control-amplifier phase margin into the Randles cell | ≥ 55 deg | 69.6 deg | ff_hot | extracted control amplifier | met |
| Integrator phase margin with the Randles cell, converting and in reset, counter electrode held by an ideal source | ≥ 45 deg | 108 deg | ss_cold | schematic | met |
| vwe amplifier and vdump follower phase margin | ≥ 45 deg | 71.3 and 59.8 deg | ff_hot | extracted bias | met |
| Bias start-up after the supply ramp | ≤ 20 us | 0.38 us | ss_cold | extracted bias | met |
| Analog power at 3.3 V | ≤ 200 uW | 125 uW | tt | extracted blocks | met |
| Logic testbench failures | 0 | 0 | | RTL | met |
| Range B gain error before trim (stretch) | ±3 % | −1.73 % | ss_cold | extracted blocks | met at all corners |
| Largest excursion of `we` from its period mean at ±400 nA (project rows) | ≤ 5 mV | 4.02 mV | ss_cold | extracted blocks | met |
| Range B overload, `we` held, cell alone and with +300, −300, +500 nA (project rows) | ≤ 10 mV | 4.5 and 5.5 mV | ff_hot | extracted blocks | met |
| First 64 bits at zero input, range B (project row) | 32 ± 2 ones | 31 | | extracted blocks | met at all corners |
| Range A to B to A at 6 nA: count error, faulty periods (project rows) | ≤ 2, 0 | 0.9, 0 | tt | extracted blocks | met |
| dvdd 100 us late: no copy gated, copies dumped, `we` held (project rows) | 0, 0, ≤ 10 mV | 0, 0, 0.38 mV | tt | extracted blocks | met |
| Double layer at the first `bit_valid` after power-up (project row) | ±1 mV | +0.047 mV | ss_cold | extracted blocks | met |
| Comparator threshold against the reset level, mean ±3 sigma (project row) | ±3.75 mV | −2.29 to +2.27 mV | tt | schematic | met |
| Cell potential against `vredox`, mean ±3 sigma (project row) | ±20 mV | −9.9 to +11.0 mV | tt | extracted blocks | met |
| Source against sink copy, mean ±3 sigma (project row) | ±1.5 % | −0.98 to +1.05 % | tt | schematic | met |
| Source against sink copy through the core, nominal (core row, `signoff/core.toml`) | ±0.7 % | −0.024 % | ss_cold | extracted core | met |
| Control-amplifier phase margin on the block alone (`signoff/ctrl_amp.toml`) | ≥ 55 deg | 69.6 deg | ff_hot | extracted control amplifier | met |
| vdump follower phase margin on the block alone (`signoff/bias.toml`) | ≥ 45 deg | 59.8 deg | ff_hot | extracted bias | met |
| Copies with `iref` fed by a plain PMOS pair (project row) | ±0.1 % | −0.82 % | ss_cold | schematic | missed, pending |
| Model count minus transistor count at +400 and −400 nA, 256 cycles | ±2 counts | +1 and −1 | ff_hot | model, extracted blocks | met at all corners |
| Range A INL over ±500 nA (stretch) | ≤ 0.05 %FS | 0.0059 %FS | tt | model | met at all corners |
| The model's own error at ±400 nA from its block parameters (project rows) | ±2.5 %FS | ±0.54 %FS | tt | model | met |
| Setup slack, recovery included, worst of the slow and fast Liberty corners with a 5 % derate | ≥ 0 | 9.81 ns | | routed | met |
| Hold slack, removal included, the same corners and derate | ≥ 0 | 0.11 ns | | routed | met |
| Routing DRC, slew, capacitance, fanout and antenna violations | 0 | 0 | | routed | met |
| Logic testbench failures on the routed netlist with the kit's cell models (project row) | 0 | 0 | | routed | met |
| Logic power, OpenSTA on the power run's own activity, plus the kit drivers on dvdd (stretch) | reported | 73.0 uW | tt | routed, extracted blocks | reported |

Every other project row in `signoff/channel.toml` is met in that run, and the six planted faults were each caught: the strobe one clock early in the logic, a segment left out of the reference stack (the model's own error), the gated reference's NMOS cascodes drawn at half width and a segment left out of the sink copy's stack (the core's LVS and copy row), a metal column left out of the control amplifier's mirror net, and the `vdump` follower's input gates drawn on each other's tracks (each block's LVS). The crossings that no corner covers are recorded in `doc/crossings.rst`, every row met there with the mismatch rows at 30 samples, on the drawn control amplifier and bias (`make crossings` at commit 3b0ffc3, with changes to documents, the pending list and the Makefile's layout and records targets that were not yet committed); they were not run again after commit 56b3035 changed the bench clock and the threshold bench's step.

Overload still comes from a run counter, which trips below full scale: a first-order loop at a duty p of ones makes runs of about p/(1 − p) equal bits, so 32 in range A trip above ±562 nA and 12 in range B above +15.45 and −15.375 nA (the model's records, from the parameters of that CI run's block runs at tt). Those are the DC input ranges that the channel converts today; the window on the integrator output that replaces the counter is not built yet (pending `overload_window`).

The clean-clone CI run of commit 3b0ffc3 took 31.4 minutes on 8 cores and 168 CPU-minutes with six simulations at once. With seven, the clean-clone CI run of commit 1fbaf0e gave the same figures in 26.0 minutes and 159 CPU-minutes, within the 30 minutes and 200 CPU-minutes that CI is held to, and that of commit 2db46ce the same figures in 28.7 minutes and 172 CPU-minutes; the first clean-clone run of this drawing, with eight workers and the model's loops side by side, took 32.1 minutes and 225 CPU-minutes. One 256-cycle loop run took 7.7 to 8.1 CPU-minutes in the run of 1fbaf0e and 8.8 in that of 2db46ce, against the 5 asked (pending `loop_run_time`). On the slower machine of the clean-clone CI run of commit 3fce9a7, which changed a datasheet sentence alone, the same runs took 1.7 to 3.4 times as long, and that run failed when `loop_pos250` reached its 20-minute time-out, after 58.7 minutes and 371 CPU-minutes; with the time-outs doubled (`patience = 2` in `signoff/channel.toml`) the run of commit 94e33b4 gave the same figures in 58.9 minutes and 367 CPU-minutes, so the CI budget is missed on that machine (pending `ci_time`). The project's own CI run of commit 0276a48 then failed its channel spec check after 6041 s; the part of its output on record does not name the row. Commit 56b3035 gave the benches a clock without corners, with a time point at each edge that moves the logic's outputs, and its clean-clone CI run on that slower machine took 39.5 minutes and 230 CPU-minutes, with the figures of the table above, a 256-cycle loop run 12.8 to 13.6 CPU-minutes with seven simulations at once, and that of commit bef6450 the same figures in 40.2 minutes and 235 CPU-minutes, still over the 30 minutes, the 200 CPU-minutes and the 5 CPU-minutes a loop run (pending `ci_time` and `loop_run_time`). CPU-minutes by bench and the attempts made are in `doc/design_notes.rst`.

## Pins

| Pin | Range | Note |
|---|---|---|
| `vdda` | 3.0 to 3.6 V | analog supply |
| `dvdd` | 1.62 to 1.95 V | logic supply; may come up after vdda, the level shifters then hold the copies dumped and the integrator in reset |
| `vredox` | 1.0 V | redox reference; `we` is held at twice it |
| `iref` | 600 nA in, pin at 2.37 to 2.58 V | the pin sits at 2.49 V at tt, 2.58 V at ss_cold and 2.37 V at ff_hot (`copy_match`); feed it from a cascoded source, since a plain PMOS pair on vdda moves the copies by up to 0.8 % |
| `clk` | 32 MHz, dvdd levels | |
| `we`, `re`, `ce` | | working, reference and counter electrodes |

## Layout

Three blocks are drawn from the kit's device generators by short Magic Tcl scripts, one block a file in `layout/`: the core (integrator, comparator, gated reference and level shifters, `layout/core.tcl`, 480 by 115 um), the control amplifier (`layout/ctrl_amp.tcl`, 125 by 68.6 um) and the bias (`layout/bias.tcl`, 283.7 by 163 um). `make layout` writes them under `build/layout/`, and `make layout-png` renders `doc/core_layout.png`, `doc/ctrl_amp_layout.png` and `doc/bias_layout.png`. The copy stacks are common-centroid arrays with dummies inside one guard ring each, and the input pairs of the integrator and comparator are interdigitated or crossed with dummies. The control amplifier's input pair, mirror load and class-AB bias pair are ABBA rows of half-width units between dummies, and the bias holds its beta-multiplier pair and mirror, both amplifier pairs and its interleaved divider bars the same way, with the 20 pF on `vdump` as twelve MIM units. The bias brings out `we_drive` and `dump_sense`, which `circuits/channel.sp` joins to `vwe` and `vdump`, so that `vwe_loop` and `vdump_loop` open their loops on the extracted block. Pins lie on the blocks' edges.

`signoff/core.toml`, `signoff/ctrl_amp.toml` and `signoff/bias.toml` judge DRC, LVS and extraction of each drawn block with one row on it alone at the three corners (the core's copy match, the control amplifier's phase margin into the Randles cell, the `vdump` follower's phase margin), and a planted layout fault each. `make simulated` copies signoff's extraction of each block without its shorted dummy transistors, which carry no current but cost simulation time, and every bench in `signoff/channel.toml` that places a drawn block simulates that copy, which signoff matches against the schematic.

## Logic flow

The conversion control goes through the OpenROAD flow scripts as installed at `$FLOW_HOME` (platform sky130hd), configured by `flow/config.mk` and constrained by `flow/conv_ctrl.sdc`. `make flow` runs it from synthesis to the routed layout under `build/flow/`, on two cores in about a minute. The flow repairs and reports at two Liberty corners, ss at 1.60 V and ff at 1.95 V, both at -40 C. At 1.60 V the ss cells are slower cold than hot, so these two bound dvdd's 1.62 to 1.95 V and the channel's 0 to 70 C. The constraints add a 5 % derate on both sides, and the reset synchroniser's output is timed with recovery and removal at every register it clears. `rst_n`, `range_b` and `alt_test` are false paths, since each enters through its own two-register synchroniser.

The bench `logic_flow` reads the slacks and violation counts from the flow's reports (`flow/figures.py`) and runs the self-checking testbench on the routed netlist with the kit's cell models. The power bench runs the channel with the routed netlist in Icarus in place of the RTL, through copies of the channel and of its bench setup that `make gate` writes under `build/` and that differ in the logic's model card alone. That netlist dumps the activity of every cell pin to `conv_ctrl.vcd` in the run's folder, and `benches/power_post.py` cuts it to the averaging window and has OpenSTA report the netlist's power at the tt Liberty with the routed parasitics. The other channel benches keep the RTL and write no VCD.

## Errors-and-noise model

`model/loop.py` carries the first-order loop segment by segment: the steering filter, the feedback capacitor, the double layer behind the 5 kohm, and the integrator amplifier with its two poles, advanced by precomputed matrix exponentials. It adds the source and sink copies against the reference, each window's edge error and the charge injected at each gate edge, the leakage at `we`, the comparator threshold against the integrator's reset level, and the amplifiers' and copies' noise as seeded sequences fitted to `.noise`. A sinc-squared decimator gives 1 kS/s samples.

The bench `model` (`model/bench.py`) runs six short block decks on the extracted blocks (`model/decks/`) at the corner it is run at, then the model and the transistor channel for 256 cycles at +400 and -400 nA from a reset integrator, and prints the count difference, the transistor loops' errors and kicks, which the locked bitstream rows and the kick rows read, the model's range A INL over ±500 nA and every parameter with the block run that made it. With `loops = 0` it skips the two transistor runs; the rows `model_error_pos400` and `model_error_neg400` hold the model's own error at ±400 nA from the block runs alone, which a slip that scales both copies alike would move while the agreement rows stay met. `make model-records` writes the long records (linearity of both ranges, range B noise after the decimator, the input range that the overload counter leaves) into `doc/model_records.rst`.

The datasheet is `doc/datasheet.rst`. `make plots` draws its curves (`doc/plots.py`, with matplotlib) and `make characteristics` writes its table (`doc/characteristics.py`) from the values that the last `signoff run` left.

## Use

The project needs the `signoff` command, which is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. It also needs ngspice with XSPICE d_cosim, Icarus Verilog, Magic with the kit's rules, Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts at `$FLOW_HOME`, GNU make and Python 3 with pytest, NumPy and SciPy, which `.ci/run` installs or checks. `make plots` also needs matplotlib, which CI does not use.

- `make demo` draws and extracts the blocks, then runs the channel at +250 nA in range A at the typical corner and prints the bitstream current and its error (about 10 minutes of one core).
- `make layout` draws the three blocks under `build/layout/`, and `make simulated` also extracts them and writes the netlists that the channel benches simulate under `build/simulated/`.
- `make crossings` runs each block's shortest bench at four crossings of process, supply, temperature and passives that no signed-off corner covers, outside CI, and rewrites `doc/crossings.rst`.
- `make flow` runs the conversion control through the OpenROAD flow, and `make logic-flow` prints its slacks, violations and the routed netlist's testbench failures.
- `make model-records`, `make plots` and `make characteristics` rebuild the model's records and the datasheet's curves and table, outside CI, from the runs that the last `make test` left under `build/signoff/channel/spec` (`SPEC_RUNS`), and name that run in what they write (`RUN`, which must be given).
- `make test` runs what CI runs: it builds the logic and its routed netlist, runs the unit tests of the measurement code, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with their reasons.
