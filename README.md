# tp: 2.5 V-Tolerant Pad and PRBS Slice for IHP SG13G2

The tp library is a cell library for the IHP SG13G2 PDK. Its central cell, `tp_pad_tol25`, is a bidirectional pad that runs from the 1.2 V core supply and accepts 2.5 V at its pad in receive mode while using only thin-oxide `sg13_lv_nmos` and `sg13_lv_pmos` devices. It is the floating N-well and gate-tracking buffer of the paper "Design on Mixed-Voltage-Tolerant I/O Interface with Novel Tracking Circuits in a 0.13-um CMOS Technology", re-sized for SG13G2 and drawn in the 80 um by 180 um frame of the kit's `sg13g2_io` cells, so it abuts them in one ring. A small set of row cells on the kit's `CoreSite` grid forms a PRBS-7 generator with a 2:1 serialiser, pitch-matched to the pad, and a checker that closes a loopback through two pads to find the highest data rate.

## 1 Cells

The cells and their present state are listed below.

| Cell | Function | Release | State |
|---|---|---|---|
| `tp_pad_tol25` | 2.5 V-tolerant bidirectional pad, 80 um x 180 um | 1 | drawn; DRC, LVS, extraction, LEF and originality pass; the rx_dc, rx, tx and oxide rows pass at their corners; compared with the kit's I/O cell; Liberty at tt, ss and ff, liberty and arcs checks pass |
| `tp_pad_conv` | conventional buffer, the reference that the pad is measured against | 1 | drawn; DRC, LVS, extraction, LEF and originality pass; Liberty at tt, ss and ff |
| `tp_ring_seg` | two `tp_pad_tol25` between the kit's `sg13g2_Filler200` and `sg13g2_IOPadIn`, a placement test | 1 | DRC passes; LVS stands in the pending list (the kit's cells tap the substrate from VSS and IOVSS), `tpad.junction` checks the rails across the junctions |
| `tp_dfrq_1` | D flip-flop, rising edge, active-low asynchronous reset | 2 | drawn in 24 sites (43.5 um2, the kit's is 49.0); DRC, LVS, extraction, LEF, originality and abutment pass; Liberty at tt, ss and ff with setup, hold, recovery, removal and pulse widths; logic, liberty and arcs checks pass |
| `tp_xor2_1` | 2-input XOR | 2 | drawn in 8 sites (14.5 um2, as the kit's); DRC, LVS, extraction, LEF, originality and abutment pass; Liberty at tt, ss and ff; logic, liberty and arcs checks pass |
| `tp_mux2_1` | 2-input multiplexer | 2 | drawn in 10 sites (18.1 um2, as the kit's); DRC, LVS, extraction, LEF, originality and abutment pass; Liberty at tt, ss and ff; logic, liberty and arcs checks pass |
| `tp_clkbuf_4` | clock buffer, drive 4, rise and fall balanced | 2 | drawn in 8 sites (14.5 um2, as the kit's buf_4); DRC, LVS, extraction, LEF, originality and abutment pass; Liberty at tt, ss and ff; logic, liberty and arcs checks pass; rise and fall delays within 10 % of each other at every point of the typical tables (`tests/test_clkbuf_balance.py`) |
| `tp_inv_1` | inverter | 2 | drawn in 3 sites (5.4 um2, as the kit's); DRC, LVS, extraction, LEF, originality and abutment pass; Liberty at tt, ss and ff; logic, liberty and arcs checks pass |
| `tp_fill_1`, `tp_fill_2` | fillers of one and two sites, rails, NWell and pSD only | 2 | drawn; DRC, LVS, LEF (`CLASS CORE SPACER`) and abutment pass; Liberty cells with area only |
| `tp_prbs_slice` | PRBS-7 generator and 2:1 serialiser, 80 um wide | 2 | RTL equals the LFSR model in Icarus, and EN follows OE_N; synthesised on the row cells and placed and routed by ORFS in 80 um x 8.00 um (section 6); the routed check passes |
| `tp_prbs_check` | PRBS-7 checker for the loopback | 3 | not built |

## 2 Set-up

Two commands build and check the library from a clean clone.

| Command | Action |
|---|---|
| `make` | makes the Python environment (`.venv`), builds every cell's layout and views under `build/`, then places and routes the PRBS slice with ORFS under `build/flow` (section 6) |
| `make test` | extracts the cells, characterises them into Liberty at tt, ss and ff and writes their Verilog models, compares the PRBS slice's RTL in Icarus with the LFSR model (`make prbs`), runs the tests, then `signoff run signoff/tp.toml` |

`make picture` draws the routed slice into `build/flow/tp_prbs_slice.png` with KLayout. `make lib` copies the built Liberty and Verilog models into `lib/` and `verilog/`, and `make lef` the abstracts into `lef/`, after a change that moves them; signoff's rebuilt check compares the committed views with the built ones. `make compare` then writes the datasheet's table of the row cells beside the kit's (`doc/row_compare.rst`) from the committed typical library.

## 3 Sign-off

Sign-off is the `signoff` command (version 1.6), which the project needs but does not contain. It is installed on the machine, and `signoff help` describes it. The project configures it in `signoff/tp.toml`, which includes the locked limits in `signoff/tp.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items of the pending list, and every open item is listed, one row each with its reason, in `signoff/pending`.

The logic check pulls a three-stated output with a charge that moves at most 0.11 pF in a step, less than any pad pin carries (0.65 pF on `tp_pad_tol25`'s PAD, 0.35 pF on the kit's own I/O cell), so its PAD items stand in the pending list with a reason that starts with 'tool:', and `tests/test_pad_release.py` stands in for them with a 10 kohm pull to each rail after a transmitted high and low.

The pad's benches run on the netlist of `signoff extract`. The `rx` and `tx` benches are Python commands under `benches/`, and `rx_dc` is an ngspice deck with a Python post step, because it instantiates both pad cells, and signoff gives a deck every cell of the library but a command only the netlist of its own cell. The `[spice]` options hold an `rshunt` of 1e14 ohm, which gives a cut gate of a planted fault a DC path; `-D shunt=""` runs without it. The `oxide` bench runs the pad's stimuli and then `python -m tpad.oxide`, the project's check of every terminal pair of every MOS device against the oxide and junction limits, which also prints the device pairs nearest their limits with `--table N`. The `kit` bench sets the pad beside the kit's `sg13g2_IOPadInOut30mA` at 10 pF and reads the kit's delay from its own Liberty, because the kit's netlist does not simulate a transmit edge at ss (datasheet, section 9). The `rx_input` bench (receive-mode capacitance and keeper current) feeds no row, so `signoff run` leaves it out; `signoff sim signoff/tp.toml rx_input` runs it for the datasheet. The schematic sizing runs are `benches/sizing/run.py`, which takes `--extracted build/extracted/tp_pad_tol25.spice` to run the same decks on the extracted cell.

## 4 Tools

The library is built and checked with the tools below.

| Tool | Version | Use |
|---|---|---|
| Python | 3.12 | layout generators, tests |
| gdsfactory | 9.51 | layout |
| ihp-gdsfactory | 2.0.1, installed without dependencies | installed, no cell of it is used yet (see below) |
| KLayout (`klayout.db`) | 0.30 | layout generation and GDS reading |
| ngspice | 45 | simulation, with the kit's `.spiceinit` |
| liberty-parser | 0.0.29 | reads the kit's I/O Liberty for the kit bench and its cell Liberty for the comparison of the row cells; writes and reads the library's own Liberty, and parses its functions |
| Magic | 8.3 | extraction, inside `signoff` |
| netgen | 1.5 | LVS, inside `signoff` |
| Icarus Verilog | 13.0 | the slice's testbench (`make prbs`) |
| Yosys | 0.69 | synthesis of the slice, inside ORFS |
| OpenROAD | 26Q2 | floorplan, placement, clock tree and routing of the slice, inside ORFS |
| OpenROAD-flow-scripts | as installed at `$FLOW_HOME` | the slice's flow, on the library's own platform |

Note that the transistor cells of ihp-gdsfactory are limited to 10 um of total width and do not strap their fingers, and its via rules differ from the kit's tables (a 0.26 um Via1 against the kit's 0.19 um). The pad's transistors, taps and vias are therefore drawn by the project's own `klayout.db` generator (`layout/mos.py`), which reads every rule value by name from the kit's DRC tables and every layer by name from the kit's layer properties. The pad frame (`layout/frame.py`) reads its rail bands from the kit's I/O LEF. Row cells are drawn on the library's own template (`layout/row.py`) on the kit's `CoreSite`. It takes the site from the kit's cell LEF, the rail width from its filler's LEF and the NWell and pSD bands from its filler's GDS, so the cells abut the kit's own, and it draws substrate and well taps under the rails of every cell, because the kit's flow places no tap cell.

## 5 Characterisation

`tpad.char` writes one Liberty library per corner (`lib/tp_tt.lib`, `lib/tp_ss.lib`, `lib/tp_ff.lib`) from ngspice runs on the netlists of `signoff extract`. Pins, functions, grids and settling times are given in `tpad/cells.toml`. The arcs and their side states follow from the functions, and each table holds the slowest side state at every grid point. `make lib` and CI characterise the three corners in one process, whose runs share one pool with a worker for each core that the process may use, and the flip-flop's search chains, the longest tasks, are started first. A run starts from the operating point of its first levels, and its first edge follows 0.2 ns later. Runs whose decks are the same are simulated once, such as a capacitance run that is also an arc run at the first slew and load. The settling time of a run is set by the most heavily loaded pin that the cell drives. `tpad.verilog` writes each cell's Verilog model from the typical Liberty, with each specify delay the table entry at the middle slew and the middle load. The generated files say so in their first lines.

The package is split by task, as listed below.

| Module | Content |
|---|---|
| `corners` | corners of the sign-off configuration and the model header of a corner |
| `cells`, `arcs` | cell descriptions, functions, arcs and side states |
| `decks` | runs, their decks and step limits |
| `session` | interactive ngspice processes that run many decks of one circuit |
| `measure`, `combinational` | edge, energy and settling figures, and the runs of combinational and three-state arcs |
| `flop`, `search` | the flip-flop's timeline, runs and figures, and its constraint searches |
| `plan`, `pool` | the tasks and figures of one cell at one corner, and the pool that runs them |
| `fingers` | parallel fingers merged for simulation |
| `liberty`, `command` | Liberty text and the command line |
| `profile` | runs and processor time by cell and corner |

The runs of one circuit (one cell and corner with the same driven pins and loads) share an interactive ngspice process, which reads the kit's models and sets up the extracted devices once and alters the sources and loads before each run. A batch holds at most 12 runs, and each search chain keeps one process. Every run still writes a deck of its own beside its raw file, which reproduces it in batch mode, and each process writes its processor time (`ngspice.time`) into the folder of its first run.

A run's step limit is the smaller of the library's 20 ps and a tenth of its input ramp. The runs that time PAD hold 50 ps instead (`max_step_ps` of the pin). The truncation error still cuts the step through PAD's edges, and ngspice cuts it at each corner of a ramp. The runs that time ZN, the disable runs and the capacitance runs keep the library's rule, because at 50 ps the ZN energy from I at 30 pF and ss moved by 2.7 %. ngspice reads its step limit again at each resume, as the step of the `tran` line while `nostepsizelimit` is unset and as a fiftieth of the run while it is set. A constraint probe therefore runs with the limit lifted while the flip-flop is cleared and stores its start level, stops where the probe is ready, and resumes under its own limit. A measured edge that ends where the limit is lifted fails the run.

The tolerant pad's 199 extracted fingers form 62 sets that share their nets, size and junction areas. Each set is simulated as one transistor with `m` set to its count, which the kit's PSP model takes as an exact multiplier (`merge_fingers` in `tpad/cells.toml`). The merged copy is written to `build/char/netlists`. `tp_pad_conv` is simulated as extracted, because merging its 161 fingers into 32 moved one entry by 1.2 %, its ZN energy from I at 30 pF and ss, which is a remainder of 0.18 pJ after the load's 35 pJ.

A flip-flop is described by an `ff` block in `tpad/cells.toml` (its state names, `clocked_on`, `next_state` and `clear`), and its output's function names the state. Every run starts from the operating point with the clear asserted, stores the level that the run needs with a clock edge, and then moves the inputs one at a time, so that each run starts from a known state. The clock to Q arc (`rising_edge`) and the clear to Q arc (`clear`) are timed as above, the clear's tables holding the slowest level of the clock and the data. Leakage is taken in each of the twelve states of the inputs and the stored level, after the state has been held for 10 us under Gear integration, because the nodes between series devices settle by leakage alone. Each input's own energy is taken while the state holds, and the clock's carries a `when` that excludes the edges that change Q, whose energy is Q's.

Constraints are found by a search on the inputs' `constraint_slews_ns`, with the first load of the output. The step doubles from a start until a failing and a passing time bracket the limit, and the bracket is then halved to 2 ps, or to 15 % of the limit down to 0.5 ps near zero, and the passing end is written. The searches of one constraint, side and constrained slew run as a chain over the clock's slews. The first starts from zero, or a pulse from the output's reference delay, with a step of 16 ps. Each following one starts from the last limit moved by the change of the reference delay between the two clock slews, with a step of 4 ps. The move is subtracted for setup and recovery and added for hold, removal and the clock's pulses. A pulse of RESET_B is searched alone at each slew from its reference delay, because its limit grows about twice as fast as that delay. The criteria are listed below, with the output's reference delay taken from the same edge with every input settled long before.

| Constraint | Liberty | Time searched | Works when |
|---|---|---|---|
| setup | `setup_rising` of D | D's edge before CLK's, both at 50 % | Q goes to the new level within 10 % of the reference delay |
| hold | `hold_rising` of D | D's edge after CLK's | Q goes to the old level within 10 % of the reference delay |
| recovery | `recovery_rising` of RESET_B | RESET_B's rise before CLK's | Q stores D (high) within 10 % of the reference delay |
| removal | `removal_rising` of RESET_B | RESET_B's rise after CLK's | Q stays within 10 % of VDD of low |
| CLK high, CLK low | `min_pulse_width` of CLK | 50 % to 50 % | Q stores the new level within 10 % of the reference delay from the rising edge |
| RESET_B low | `min_pulse_width` of RESET_B | 50 % to 50 % | Q falls within 10 % of the clear delay and stays low |

Negative times are written as they are found. A pulse shorter than its ramp turns back before the rail, as a short pulse on a net does. `make build/schematic/CELL.spice` writes each schematic as ngspice reads it, for runs before a layout exists.

### 5.1 Processor time

The characteriser was run twice side by side on the same machine on 2026-12-21, each on two cores of its own and with an empty run folder. The run before is commit 962e9d4, which ran each corner in a process of its own, one ngspice process a run, under `taskset -c 0,1`. Its ngspice processes were timed by GNU `time` through a wrapper placed first on `PATH`. The run after is commit 8f72c72, with the three corners in one process under `taskset -c 2,3`, whose sessions write their own times. Both are summed by `python -m tpad.char.profile build/char`. Processor time is the user and system time of the ngspice processes, in seconds. The runs and processor time of each cell and corner are listed below.

Each entry gives the figure before and after.

| Cell | Runs at tt | tt (s) | ss (s) | ff (s) |
|---|---|---|---|---|
| `tp_pad_tol25` | 87 / 90 | 427 / 96 | 401 / 97 | 492 / 106 |
| `tp_pad_conv` | 87 / 90 | 295 / 222 | 298 / 207 | 323 / 208 |
| `tp_dfrq_1` | 376 / 376 | 452 / 225 | 461 / 230 | 454 / 227 |
| `tp_mux2_1` | 86 / 86 | 47 / 21 | 56 / 23 | 66 / 29 |
| `tp_xor2_1` | 52 / 52 | 31 / 12 | 32 / 15 | 37 / 15 |
| `tp_clkbuf_4` | 14 / 14 | 7 / 3 | 6 / 3 | 10 / 4 |
| `tp_inv_1` | 14 / 14 | 6 / 1 | 5 / 1 | 6 / 2 |
| all cells | 716 / 722 | 1264 / 580 | 1260 / 575 | 1388 / 591 |

With its Python, the characteriser took 3979 s of processor time before and 1770 s after, 0.445 of the time before, as GNU `time` reports the two commands. The wall time on the two cores fell from 2061 s, for the three corners one after another, to 917 s. The characteriser before the speed changes took 4029 s on six cores earlier that day, so the figure moves by tens of percent with the load on the machine, and only a pair run side by side compares.

A pad run and a flip-flop search spend their time as listed below, from ngspice's `rusage all` on one deck of each, run alone on one core of the same machine. The pad run is `combinational_I_PAD_s0_0_0` at tt, whose I edge takes 83 ps. The search trial is `clock_low_0_0_s0_3` at tt, the fourth trial of a CLK low pulse.

| Figure | Pad run before | Pad run after | Search trial before | Search trial after |
|---|---|---|---|---|
| circuit equations | 632 | 221 | 102 | 102 |
| time points accepted and rejected | 888 + 54 | 407 + 121 | 1844 + 2 | 735 + 37 |
| Newton iterations | 2626 | 1650 | 4339 | 1955 |
| reading models and setting up devices (s) | 1.32 | 0.70, once a session | 0.45 | 0.43, once a chain |
| analysis (s) | 5.76 | 1.29 | 1.49 | 0.50 |
| of which device evaluation (s) | 5.23 | 1.16 | 1.31 | 0.44 |

Before, reading the models and setting up the devices cost every run about a second for a pad and 0.45 s for the flip-flop. After, a process pays it once for a batch of up to 12 runs or for a search chain of about 14 trials. The pad's device evaluation falls with its merged fingers and PAD's step limit, and a probe's with its lifted limit before the probe is ready.

The Liberty files after were compared with those before by `python -m tpad.libdiff`, which fails when an entry moves by more than 1 % of its old value or its floor (1 ps for delay, slew and constraint, 0.1 fF for capacitance, none for energy and leakage). Every one of the 1309 entries of each corner passed. The largest move of each kind, as a share of what it may move, is listed below.

| Kind | Share of the bound | Where | Before | After |
|---|---|---|---|---|
| delay | 0.15 | `tp_pad_tol25` EN to PAD disable, rise, 1.2 ns, ss | 782.7 ps | 783.9 ps |
| slew | 0.63 | `tp_pad_tol25` EN to PAD disable, rise, 1.2 ns, ff | 23.1 ps | 22.5 ps |
| constraint | 0.79 | `tp_dfrq_1` RESET_B low width, 0.02 ns, ff | 127.7 ps | 128.7 ps |
| capacitance | 0.06 | `tp_pad_tol25` EN, tt | 41.54 fF | 41.52 fF |
| energy | 0.24 | `tp_pad_tol25` PAD rise from I, 0.3 ns, 40 pF, ss | 0.8730 pJ | 0.8751 pJ |
| leakage | 0.007 | `tp_pad_tol25` with EN high and I and PAD low, ss | 115.730 nW | 115.738 nW |

The field's characterisers were tried first. The package index refused `lctime` (HTTP 403) on 2026-12-20, so it could not be installed. CharLib's package description (read on its PyPI page, not installed) names timing characterisation of combinational and sequential cells and says nothing of three-state outputs or inout pins, and its install asks for a PySpice fork from a Git repository rather than a registry. The pad needs three-state enable arcs and an inout pin, so the project writes its own characteriser, and uses liberty-parser for the Liberty text and the Boolean functions.

## 6 PRBS slice

`tp_prbs_slice` is synthesised onto the row cells, placed and routed by OpenROAD-flow-scripts (ORFS) on a platform of the library's own. `make platform` lays the platform out under `build/flow/platform`, and `make slice`, which `make` runs, takes the RTL through ORFS's stages synth, floorplan, place, cts, route and finish with two threads. Results, logs and reports are written under `build/flow`, and each run starts from an empty tree because ORFS does not rebuild a stage when its configuration changes. The run ends with `tpad.slack`, which fails on negative setup or hold slack in the final report.

The platform is made of the files below.

| File | Content |
|---|---|
| `flow/platform/config.mk` | cells, Liberty, tracks, and the ORFS settings that the library needs |
| `flow/platform/pdn.tcl` | Metal1 rails on the rows, joined by Metal4 straps that are the block's VDD and VSS pins |
| `flow/platform/tapcell.tcl` | rows only, because every row cell taps itself |
| `flow/platform/cells_map.v` | Yosys's NOT, XOR, XNOR and MUX gates onto the row cells |
| `flow/platform/resize.tcl` | a check of the slew, load and fanout limits in place of `repair_design` |
| `flow/platform/cts.tcl` | a clock tree of one `tp_clkbuf_4` in place of TritonCTS |
| `build/flow/platform/lef/tp_row.lef` | the row cells' macros from `lef/`, after the kit's `CoreSite` |
| `build/flow/platform/gds`, `lib` | the row cells' GDS from `build/gds`, and `lib/tp_tt.lib`, `tp_ss.lib` and `tp_ff.lib`, whose pads are `DONT_USE` |

The kit's tech LEF, `make_tracks.tcl`, `setRC.tcl`, `fastroute.tcl`, RC rules, KLayout technology, layer properties and DRC decks are copied unchanged from `$FLOW_HOME/platforms/ihp-sg13g2`. The slice's own files are `config.mk`, `constraint.sdc`, `pins.tcl` and `rows.tcl` under `flow/tp_prbs_slice`.

### 6.1 Floorplan and pins

The die is 80 um wide, the pad's pitch, and 8.00 um high: two rows of `CoreSite` with half a rail (0.22 um) above and below, so that the outer VSS rails lie inside the block. `initialize_floorplan` starts rows at multiples of the site height, so `rows.tcl` lays them again from the core's lower edge. The slice stands on the pad's core edge, and its pins are listed below.

| Pin | Edge | x |
|---|---|---|
| TXD | bottom | the centre of the pad's I, read from `lef/tp_pad_tol25.lef` at run time |
| EN | bottom | the centre of the pad's EN, read likewise |
| OE_N | top | the x of EN, on the nearest Metal2 track |
| CLK | top | the die's centre, on the nearest Metal2 track |
| RST_N | top | a quarter of the die's width, on the nearest Metal2 track |

Every pin is on Metal2, as wide as the pad's pins (0.30 um) and as long as Metal2's minimum area allows (0.48 um). A longer pin would reach the Metal2 that `tp_dfrq_1` draws from 0.6 um above its rail, which the router does not report. TXD and EN are drawn in OpenDB, because `place_pin` snaps a pin to a track. VDD and VSS are the Metal4 straps (1.2 um wide, 20 um pitch), which run the die's full height.

### 6.2 Tracks

The platform keeps the kit's tracks, which put Metal2 at a 0.42 um pitch from x = 0 against the tech LEF's 0.48 um. The row cells' pins take an upright Via1 on the 0.48 um grid of the cell, so most of them lie off the 0.42 um tracks, and the detailed router reaches them by its off-track access points. Every pin had an access point, and detailed routing ended with no violation.

### 6.3 Departures from the ORFS steps

The steps that the library cannot run as ORFS has them are listed below.

| Step | Here | Reason |
|---|---|---|
| tie cells | `TIEHI_CELL_AND_PORT` and `TIELO_CELL_AND_PORT` name no cell, and `SKIP_REPAIR_TIE_FANOUT` is set | the library has no tie cell, and every constant must come in on a pin, so a constant fails `check -assert` in synthesis |
| ABC mapping | `cells_map.v` maps the gates first, through `LATCH_MAP_FILE`, and ABC maps only the clock inverters of `dfflibmap` | ABC must match both phases of every AIG node, which a library without AND, NAND, OR or NOR cannot |
| buffering and repair | synthesis buffers removed, ports buffered with `tp_clkbuf_4` named, `repair_design` replaced by a check, no timing repair, no timing-driven placement | OpenROAD's resizer takes every cell whose name holds CLKBUF for a clock buffer and never buffers data with it, and stops with RSZ-0022 |
| clock tree | one `tp_clkbuf_4` at the centre of the clock's sinks drives them all (`cts.tcl`) | TritonCTS asks the resizer for a data buffer first, and stops with RSZ-0022 |
| slew limit | `set_max_transition 0.4` in the SDC, the largest input slew of the tables | the Liberty gives no `max_transition` |

A buffer in the library whose name does not hold CLKBUF would let ORFS run its own buffering, repair and clock tree steps.

### 6.4 Results

`make` with the committed libraries of `make lib` gave the figures below (2026-12-21), and `signoff run signoff/tp.toml` of the same day passed its routed check on that slice.

| Figure | Value |
|---|---|
| die | 80 um x 8.00 um, 76 % of the core in cells |
| cells | 8 `tp_dfrq_1`, 2 `tp_xor2_1`, 1 `tp_mux2_1`, 3 `tp_inv_1`, 3 `tp_clkbuf_4`, 7 `tp_fill_1`, 37 `tp_fill_2` |
| detailed routing | no violation |
| worst setup slack, tt, CLK at 100 MHz | 2.35 ns |
| worst hold slack, tt | 0.18 ns |
| signoff's routed check | every row cell used, KLayout DRC clean, LVS 258 devices match |

The clock is timed at tt only, with 2 ns input and output delays. The three `tp_clkbuf_4` are the clock root and the buffers of RST_N and TXD. EN is a wire from OE_N, because ORFS removes the buffer that synthesis puts between two ports and does not buffer a net that only joins ports.

The wall time of each stage of `make slice`, run alone under `taskset -c 0,1` on the shared machine, is listed below. Two earlier runs of the same stages took 80 s and 107 s in all, with other work on the machine.

| Stage | Time (s) |
|---|---|
| synth | 6.8 |
| floorplan | 11.5 |
| place | 13.7 |
| cts | 4.4 |
| route | 26.1 |
| finish | 25.8 |
| total | 88.3 |
