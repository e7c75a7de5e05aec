# canstack

canstack is a Python library of layout primitives for the IHP SG13G2 process, written on klayout.db. Each primitive places the kit's SG13_dev PCells with string parameters, draws its own wiring and writes its own SPICE netlist from the same parameters. Its first user is `burst_driver`, a 2.4 GHz burst-mode CMOS push-pull driver for TDD radios.

## 1 Commands

The project is built and checked with two commands, run from the repository's root.

| Command | What it does |
|---|---|
| `make` | installs the package and its Python dependencies, builds every layout and netlist into build/, builds the burst sequencer's Verilator library for d_cosim (`make cosim`, build/cosim/burst_sequencer.so), and runs the pout bench at tt on the schematic |
| `make test` | runs the unit tests, builds every cell from source, runs the project's own layout rule check (`make rules`), runs the burst sequencer's Icarus testbench (`make rtl`), synthesises it with Yosys (`make synth`), builds its Verilator library (`make cosim`), runs `signoff run signoff/burst_driver.toml` and prints signoff/pending |

Eight commands run outside CI. `make mc` runs the pout bench over 300 mismatch samples at tt and 40 at ff_cold and ff_hot (`MC_SAMPLES`, `MC_CORNER_SAMPLES`, `MC_JOBS`) and prints H2, Pout, efficiency and dead-time statistics per corner (Burst Driver Circuit, section 22). `make sweep-plot` runs the outphasing sweep at tt and redraws doc/driver/sweep.png. `python3 benches/shutdown_dc.py [--corner ff_hot]` sums the leakage of every device on VDD and VDDL in the Off operating point and holds it against the supply current and the shutdown bench (Burst Driver Circuit, section 12). `python3 benches/pout_losses.py FOLDER` splits the input power of a pout run folder that `signoff sim` left (Burst Driver Circuit, section 8). `make sizing` reruns the sizing study (doc/sizing.rst) and rewrites driver/sizing_results.toml, benches/load_network.sp and the figures in doc/sizing, in about 26 minutes on 8 cores. `make speed` times a transient of the extracted stacks (doc/ci_budget.rst). `python3 -m canstack.measure.wiring CELL.spice` sums the wiring capacitance of an extracted netlist per net pair, and `--before OTHER.spice` prints a second netlist beside it (Burst Driver Stacks, section 3.1).

`make pout-stacks` extracts the output stacks and runs the pout bench on the schematic driver, on the same driver whose stack devices carry pre_layout=0, and on copies whose stacks are Magic's extracted netlists (Burst Driver Architecture, section 7.1). The extracted wiring resistors get the metal coefficient of the kit's parasitic-resistor model, and at ss_hot and ff_hot the wiring capacitance and the wiring resistance are also run alone. The corners are the specification's four and ss_hot with best-case passives. Each copy of the driver netlist reaches signoff through the `driver` entry of [vars] in signoff/burst_driver.toml, whose default is the assembled driver that CI simulates. The crossing corner comes from signoff/pout_stacks.toml, which includes that configuration and adds the corner. The study runs four simulations at once by default (`--jobs`), leaves the coefficient out with `--no-tc`, and writes build/pout_stacks/summary.txt.

## 2 Tools

The tools below must be on PATH. CI installs the Python packages and Debian packages itself (.ci/run), and `make test` stops with the names of the tools it cannot find.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| ngspice 45, Magic, Netgen, KLayout | simulation, extraction and the kit's rule decks, run by signoff |
| Icarus Verilog (iverilog, vvp), Yosys, Verilator, g++ | the burst sequencer's testbench, its synthesis, and its library for ngspice's d_cosim, built by `ngspice vlnggen` |
| Python 3.11 with numpy, scipy, klayout, pytest | the library, the cell build and the unit tests |
| matplotlib | the figures of the sizing study, installed by `make sizing` |

The process kit is read from `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending, which `make test` prints.

## 3 Layout

The repository is laid out as below.

| Path | Content |
|---|---|
| canstack/ | the library (kit access, drawing, finger arrays, rings, stacks, mirrors, capacitor and resistor arrays, netlists, sizing, measurements) |
| rules/ | the project's own layout rule check of guard rings and mirror dummies, read from the GDS |
| rtl/ | the burst sequencer, synthesisable Verilog (doc/sequencer.rst) |
| driver/ | sizes.toml, cells.py, which builds the listed cells and assembles the top schematic, burst_driver.spice (the top schematic itself), predriver.py, detector.py and bias.py (cells written as netlists only), and sizing.py with its results |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| benches/ | ngspice benches and their post scripts: pout (Transmit), sweep (outphasing from saturation to 13 dB below) and twotone (two tones fed as their outphasing pair), both with inputs written by their Python scripts, enable (one burst from Off with the burst sequencer in d_cosim, and a pout run for its final value), carrier_stop (the carrier stopped in Transmit), shutdown (EN low), and the cell characterisations |
| doc/ | design review, driver circuit, burst sequencer, stack characterisation, bias mirror, passive cells, own layout rules, sizing study, CI budget |
| tests/ | unit tests, test inputs and planted faults |
