# Leoset

Leoset is a power-on reset and brown-out monitor for the 1.8 V logic domain of an automotive
sensor-interface chip, built in SKY130 from 1.8 V devices. Its active-low reset `rst_n` loads
the chip's 32-bit command register with an idle frame. The falling threshold is 1.46 V within
±75 mV, untrimmed, with 20 to 65 mV of hysteresis.

Reset is released only after the reference has had both headroom and time to settle, and only
while the reference itself reports that its core runs. A MOS-only supply detector reports
headroom, a settle timer then runs, and the comparator of a supply divider against a Banba
bandgap reference is trusted only after that and only while the reference check (`refok`) is
high. A release timer, restarted by every raw "below" of the comparator and by every moment
without `refok`, sets the release delay. A loss of headroom, or a "below" or a low `refok` after
the settle time, asserts reset at once.

```
 vdd ──┬──────────────┬────────────────────┬─────────────────────────────────┐
 ┌─────┴─────┐  ┌─────┴───────┐  ┌─────────┴────────┐                        │
 │ supply    │  │ bandgap     │  │ divider          │◄─ fall (tap select)    │
 │ detector  │  │ 1:24 pnps,  │  │ res_xhigh_po,    │                        │
 │           │  │ amp, start, │  │ 0.244 / 0.237    │                        │
 │           │  │ check       │  │                  │                        │
 └─────┬─────┘  └─┬────┬───┬──┘  └─────────┬────────┘                        │
    ok │    refok │vref│   │ bias     tap  │                                 │
       │          │    └───┼─────────►┌─────┴───────┐                        │
       │          │        │          │ comparator  ├── above                │
       │          │        │          └─────────────┘     │                  │
       │   ┌──────┴────────┴────────────────────────────┴──┐   ┌───────────┴──┐
       └──►│ qualify: settle and release timers,           ├──►│ output stage ├──► rst_n
     en ──►│ gates and the output latch                    │   │ LVT NMOS     │
           └───────────────────────────────────────────────┘   └──────────────┘
```

The tap select follows the output latch: the falling tap while reset is released, the rising
tap while it is asserted. The detector and the latch stay powered while `en` is low, so `rst_n`
keeps its state through sleep.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | Monitored 1.8 V domain, 1.62 to 1.98 V in operation |
| `vss` | ground | |
| `en` | input | Monitor enable, `vdd` level |
| `rst_n` | output | Active-low reset to the command register's flip-flops |
| `vref` | output | Reference, for test only, loaded by at most 1 pF |

## Command register

`rtl/command_register.sv` shifts `sdin` in on the rising edge of `sclk`, most significant bit
first, and counts the bits. A frame is taken on a separate 33rd `sclk` edge with `load` high.
That edge shifts and counts no bit, and it clears the bit count. The frame replaces `command`
only if exactly 32 bits came before it, its parity over all 32 bits is even and its chip ID
matches `CHIP_ID`. Otherwise `parity_error` is set and `command` is kept. `parity_error` is also
high while the stored command fails its own parity. `rst_n` low loads the idle frame and clears
the shift register and the count.

| Bits | Field | Idle value |
|---|---|---|
| 31:29 | chip ID | `CHIP_ID` (default 101) |
| 28 | channel ID | `CHANNEL_ID` (default 0) |
| 27:25 | mode: 000 idle, 001 to 011 stimulation, 100 calibration, 101 plating, 110 and 111 recording | 000 |
| 24:20 | stimulus amplitude | 0 |
| 19:11 | calibration | 0 |
| 10:9 | recording gain | 0 |
| 8 | bandwidth shift | 0 |
| 7 | artifact detection enable | 0 |
| 6:1 | pulse rate | 0 |
| 0 | parity, even over all 32 bits | as needed |

With the default parameters the idle frame is `0xA0000000`.

## Results

Every figure below comes from the named run of `signoff run signoff/leoset.toml`. The threshold
core (reference with its check, divider and comparator) is drawn, and every bench that includes it runs on its
extracted netlist: `threshold`, `ramp_10us`, `ramp_1ms`, `brownout`, `wake`, `current`,
`power_cycle`, `supply_step`, `refok_ramp` and `between`. The `model` bench compares the model, whose
parameters come from block runs on the schematic leaves, with the extracted core. The other
blocks, and the benches of the reference alone (`bandgap_loop`, `startup`), run on the
schematic. The `logic` bench runs the command register in Icarus, and the `flow` bench takes it
through the stock flow and times the routed netlist. The sign-off reports the netlist of these
two commands as "configured", as they list no cell. They build their own: the RTL and the
synthesised netlist in Icarus, and the flow's routed netlist. Each cell gives the worst value of its
corner, and for a row with mismatch samples the range over the samples and how many missed. The
table is written by `make results RUN="..."` from that run's `build/signoff/leoset/spec/values.csv`.
Rows that are not met, and parts not built yet, are listed with their reasons in
`signoff/pending`.

<!-- results begin -->
Run: whole sign-off of commit 17d6c79 by `.ci/run` in a fresh clone with an empty HOME, 2026-12-22: SIGNOFF PASS, sign-off 1277 s, CI about 30 minutes. The Netlist column names the drawn cells that each row's bench ran from their extracted layout, as its cells.spice shows, and otherwise the netlist that the run reported. A sample that gave no figure is void and counts as a miss.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| threshold_fall | 1.385 to 1.535 V | 1.432 (1.432 to 1.472, 20 of 20 samples) | 1.429 (1.429 to 1.469, 20 of 20 samples) | 1.417 (1.417 to 1.457, 20 of 20 samples) | extracted threshold_core, other blocks schematic | met |
| threshold_fall_stretch | 1.42 to 1.5 V | 1.432 (1.432 to 1.472, 20 of 20 samples) | 1.429 (1.429 to 1.469, 20 of 20 samples) | 1.417 (1.417 to 1.457, 20 of 20 samples, 2 missed) | extracted threshold_core, other blocks schematic | missed (stretch) |
| hysteresis | 20 to 65 mV | 44.39 (42.39 to 44.39, 20 of 20 samples) | 43.77 (41.74 to 43.77, 20 of 20 samples) | 46.9 (44.07 to 46.9, 20 of 20 samples) | extracted threshold_core, other blocks schematic | met |
| hold_ramp_10us | <= 10 % | 0.004659 | 0.003138 | 0.01017 | extracted threshold_core, other blocks schematic | met |
| hold_ramp_1ms | <= 10 % | 0.007035 | 0.00349 | 0.01202 | extracted threshold_core, other blocks schematic | met |
| release_delay_10us | 15 to 60 us | 38.48 | 43.16 | 30.05 | extracted threshold_core, other blocks schematic | met |
| release_delay_1ms | 15 to 60 us | 27.63 | 35.02 | 20.22 | extracted threshold_core, other blocks schematic | met |
| brownout_response | <= 3 us | 0.797 | 0.687 | 1.151 | extracted threshold_core, other blocks schematic | met |
| wake_valid | <= 25 us | 15.9 | 18.48 | 17.5 | extracted threshold_core, other blocks schematic | met |
| supply_current | <= 12 uA | 7.926 |  |  | extracted threshold_core, other blocks schematic | met |
| supply_current_stretch | <= 5 uA | 7.926 |  |  | extracted threshold_core, other blocks schematic | missed (stretch) |
| function_typical | <= 0 | 0 |  |  | extracted threshold_core, other blocks schematic | met |
| function | <= 0 | 0 | 0 | 0 | extracted threshold_core, other blocks schematic | met |
| bandgap_stability | >= 45 deg | 64.13 | 60.59 | 66.49 | schematic | met |
| bandgap_startup | <= 20 us | 13.27 | 11.27 | 11.64 | schematic | met |
| model_agreement | <= 10 mV | 0.459 | 0.5849 | 1.278 | extracted threshold_core, other blocks schematic | met |
| logic_bench | <= 0 | 0 |  |  | configured | met |
| logic_reset | <= 0 | 0 |  |  | configured | met |
| logic_routing | <= 0 | 0 |  |  | configured | met |
| logic_slack_slow | >= 0 ns | 1.867 |  |  | configured | met |
| logic_slack_fast | >= 0 ns | 0.25 |  |  | configured | met |
| startup_vref_window | 0.3 to 0.4 V | 0.3599 (0.3537 to 0.3599, 5 of 5 samples) | 0.359 (0.3529 to 0.359, 5 of 5 samples) | 0.3585 (0.352 to 0.3585, 5 of 5 samples) | schematic | met |
| startup_hot | <= 20 us | 16.64 | 18.63 |  | schematic | met |
| startup_hot_vref_window | 0.3 to 0.4 V | 0.356 | 0.3567 |  | schematic | met |
| bandgap_stability_samples | >= 45 deg | 61.07 (61.07 to 67.9, 20 of 20 samples) | 56.07 (56.07 to 66.37, 20 of 20 samples) | 64.43 (64.43 to 68.99, 20 of 20 samples) | schematic | met |
| vref_swing | <= 5 mV | 0.9034 (0.6665 to 0.9034, 20 of 20 samples) | 1.374 (0.7931 to 1.374, 20 of 20 samples) | 0.7629 (0.4605 to 0.7629, 20 of 20 samples) | extracted threshold_core, other blocks schematic | met |
| supply_step_no_reset | >= 90 % | 100 (100 to 100, 20 of 20 samples) | 100 (100 to 100, 20 of 20 samples) | 100 (100 to 100, 20 of 20 samples) | extracted threshold_core, other blocks schematic | met |
| supply_step_refok | >= 90 % | 100 (100 to 100, 20 of 20 samples) | 100 (100 to 100, 20 of 20 samples) | 100 (100 to 100, 20 of 20 samples) | extracted threshold_core, other blocks schematic | met |
| refok_rise | <= 1.3 V | 0.928 (0.9063 to 0.928, 5 of 5 samples) | 1.102 (1.086 to 1.102, 5 of 5 samples) | 0.7827 (0.7682 to 0.7827, 5 of 5 samples) | extracted threshold_core, other blocks schematic | met |
| refok_above_low_supply | <= 10 us | 0 (0 to 0, 5 of 5 samples) | 0 (0 to 0, 5 of 5 samples) | 0 (0 to 0, 5 of 5 samples) | extracted threshold_core, other blocks schematic | met |
| wake_refok_margin | >= 3 us | 6.276 | 9.184 | 3.884 | extracted threshold_core, other blocks schematic | met |
| wake_valid_cold | <= 25 us | 17.43 |  | 16.31 | extracted threshold_core, other blocks schematic | met |
| wake_valid_hot | <= 25 us | 19.71 | 21.54 |  | extracted threshold_core, other blocks schematic | met |
| wake_kept_released | >= 90 % | 100 | 100 | 100 | extracted threshold_core, other blocks schematic | met |
| wake_kept_released_cold | >= 90 % | 100 |  | 100 | extracted threshold_core, other blocks schematic | met |
| wake_kept_released_samples | >= 90 % | 100 (100 to 100, 4 of 4 samples) |  |  | extracted threshold_core, other blocks schematic | met |
| hold_between_thresholds | <= 10 % | 0.003911 |  |  | extracted threshold_core, other blocks schematic | met |
| model_hysteresis | 20 to 65 mV | 44.97 | 44.97 | 48.03 | extracted threshold_core, other blocks schematic | met |
| model_release_1ms | 15 to 60 us | 30.26 | 36.82 | 23.87 | extracted threshold_core, other blocks schematic | met |
<!-- results end -->

## Using it

You need the tools of the machine: xschem, ngspice, Yosys (with `read_slang`), Icarus Verilog, Magic, KLayout, GNU make,
Python 3 with pip, the SKY130 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command.
Only a run of `signoff` that ends in `SIGNOFF PASS` is signed off. While rows or parts stand in
`signoff/pending`, it ends in `SIGNOFF OPEN`.

Run the whole circuit at the typical corner and plot the supply and `rst_n`
(`build/plots/power_cycle_tt.png`):

    make typical

Run the tests (this is what CI runs before the whole sign-off):

    make test

Both install the Python packages of `requirements.txt` and build the netlists from source first.
The whole sign-off is `signoff run signoff/leoset.toml`, and `.ci/run` runs all of it.

Run the command register's testbench around the model, and its reset test on the RTL and on the
synthesised netlist, in Icarus (logs in `build/logic`):

    make logic

The testbench prints every failed check with what it expected and saw, and `failures` counts them.
`unknown_outputs` counts the output bits left unknown after reset by either netlist.

The real-number model of the monitor is `model/leoset.sv`, with the ports of `leoset` and
`vdd` as a real. Its default parameters are those of the typical corner. The `model` bench
characterises the blocks at each corner, writes the model's parameters into its run folder,
compares the model's falling threshold with the extracted threshold core's on the sweep of
the `threshold` bench, and powers the model up on a 1 ms ramp to time its release
(`doc/design_notes.rst`, "Real-number model"). Run it at one corner with:

    signoff sim signoff/leoset.toml model --corner tt

Run the model through 10,000 duty-cycled sleep and wake cycles with supply sags, dips, slow
and fast ramps and `en` edges from a fixed seed. This is not part of CI, and
`doc/wake_records.rst` records what it gave. `PARAMS` can name the `leoset_params.svh` of a
model run at another corner:

    make wake-records

Run each block's shortest bench once at the crossings of the specification's ranges (fast and
hot at 1.62 V, slow transistors with low resistors, fast transistors with high resistors, and the
detector's trip moved to either end of its spread at ss, -40 C). This is not part of CI, and
`doc/crossings.rst` records what it gave:

    make crossings

The datasheet's figures that no row of the specification holds come from benches run by hand,
also outside CI: the shortest dip to 1.30 V that asserts reset (`dip`, at the three corners), the
supply current from 0.9 V to 1.98 V with `en` high and low (`current_supply`, at tt), and the
detector's trip points (`detector_sweep`, at the three corners). The first command runs them one
after another and leaves their printed figures, run times and tables in `build/datasheet/`. The
second draws the datasheet's plots into `doc/` from those runs and from the spec folder of a whole
sign-off run:

    make datasheet-benches
    make datasheet-plots RUN=build/signoff/leoset/spec

The threshold core is drawn by `layout/threshold_core.tcl` in Magic. `make layout` writes
`build/layout/threshold_core.gds` and its picture (`doc/threshold_core_layout.png` is a copy), and
`signoff run signoff/threshold_core.toml` checks the drawn core on its own: DRC, LVS, extraction
and its falling threshold at the three corners.

The command register is placed and routed by the stock OpenROAD flow of `$FLOW_HOME` for sky130hd
at 10 MHz (`sclk`), and its routed netlist is then timed with the extracted parasitics at the
slow corner (ss, 1.35 V, -40 C) and the fast corner (ff, 1.95 V, -40 C). The constraints are in
`flow/command_register.sdc`. The run takes about 2 minutes on 2 cores, writes to `build/flow`,
and prints the detailed-route violations and the worst slack at each corner:

    make flow

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics |
| `spice/` | `threshold_core` and `leoset`, written above the leaves |
| `layout/` | Magic script that draws the threshold core |
| `rtl/`, `synth/` | Command register and its synthesis script |
| `flow/` | Stock-flow configuration, constraints and timing script of the command register |
| `benches/` | ngspice decks of the specification's rows and of the datasheet, `blocks/` for the leaves, `model/` for the model's block runs, and `logic/` for the command register in Icarus |
| `tools/` | Bench measurements, the model bench and wake records, the register's SPICE writer, the logic benches' counts, the reader of the flow's reports, the plots and the results table |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `crossings/` | Configuration of the crossing runs of `make crossings`, outside CI |
| `model/` | Real-number model of the monitor, its threshold sweep, its 1 ms ramp and its wake sequences |
| `doc/` | Datasheet, design notes, the design review, design failures, the crossing runs and the wake records |
| `tests/` | Tests of the scripts, their cases, and the planted faults |
