# Inura

Inura sizes and calibrates the adaptive gate bias of a CMOS RF driver stage. It follows the reference paper, An Adaptive Bias Circuits for High Efficiency Power AMP (sections II and III): a small detector biased near threshold turns rising input power into a DC shift, an RC filter removes the carrier, and a gate-control stage moves the driver's gate along the paper's equation (2). A 3-bit trim of the detector bias is picked by a calibration routine.

The method is proved on one block in IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos, `adaptive_bias_driver`, a 2.4 GHz driver with its bias circuit.

| Port | Direction | Function |
|---|---|---|
| RF_IN | input | 2.4 GHz input, DC-blocked inside the block |
| RF_OUT | output | driver drain, fed through an external choke and output match |
| VGB | analog | gate-bias node, left open in use and forced only in test |
| TRIM0, TRIM1, TRIM2 | input | trim code, 1.2 V logic, TRIM2 is the most significant bit |
| VDD | supply | 1.2 V for the detector, trim and gate control |
| VSS | ground | common ground and substrate |

## Getting started

On a fresh machine, two commands do all the set-up.

    make          # build every netlist and layout, then run sign-off
    make test     # run the tests

Both create a Python environment in `.venv` inside the clone and install Inura and its Python dependencies into it the first time they run. `bash .ci/run` is what CI runs: it installs the system packages, runs the tests, builds everything from source and runs sign-off.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. `make signoff` runs `signoff run signoff/adaptive_bias_driver.toml`. It runs the kit's DRC and LVS on each layout, extracts parasitics with Magic, simulates the benches and holds every figure against the specification's table. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed as open in `signoff/pending`, which CI prints.

Sign-off runs three benches at tt, ss and ff and over 40 mismatch samples, at 27 C and 1.2 V. Until the block is laid out, it holds the schematic to each row. On the schematic the rows hold there, with the trim code chosen at that temperature and supply. A code chosen there and held fails the tracking, gain or current-ratio row at -40 C and 125 C and at 1.08 V and 1.32 V. With the extracted leaf cells the tracking row already fails at tt and ss and on part of the 40 samples, since the extracted driver's gain at V_high is lower than the schematic's. The benches page in `doc/` describes the benches and their figures.

| Bench | Deck | Figures |
|---|---|---|
| tracking | `benches/tracking.sp`, with `python -m inura.post tracking` after each run | tracking error, gain deviation, current ratio, residue, settling, bias current, stress, input range and the chosen trim code |
| trim | `benches/trim.sp` | least trim step and trim span at no input |
| pae | `benches/pae.sp` | PAE 10 dB below the top with adaptive and with fixed bias, and their ratio |

`signoff sim signoff/adaptive_bias_driver.toml tracking --schematic --corner tt --samples 0` runs one bench at one corner while you work.

## Dependencies

| Dependency | Used for | How it is installed |
|---|---|---|
| signoff | sign-off | on the machine's PATH |
| IHP SG13G2 process kit | models, PCells, DRC and LVS decks | in `$PDK_ROOT` (default `/opt/pdk`) |
| ngspice 45 | every simulation | on the machine's PATH |
| xschem | schematics and netlists | on the machine's PATH |
| KLayout | layouts | on the machine's PATH |
| Magic and Netgen | extraction and LVS inside sign-off | on the machine's PATH |
| make, patch | the build, and sign-off's planted faults | Debian packages, installed by `.ci/run` |
| Python 3.11 or newer with venv | the `inura` package | Debian package `python3-venv`, installed by `.ci/run` |
| numpy, scipy, sympy, optuna, matplotlib | the `inura` package | from PyPI into `.venv` by `make` |
| pytest | the tests | from PyPI into `.venv` by `make test` |

## Working on the block

The xschem schematics in `xschem/` are the one source of device sizes. After you change a schematic, run `make netlist` to write its netlist into `cells/` and commit both. `make` and CI write fresh netlists into `build/netlist/` with `make build-netlist`, and sign-off compares them with the committed ones, so a stale netlist fails.

`make layout` draws the leaf cells `detector_core` and `driver_core` into `build/gds/` with the KLayout script `layout/draw_cores.py`. The script reads every device size from `cells/`. The block cell itself is not laid out yet.

## Simulation settings

Every simulation runs with one Newton tolerance, one solver and one transient step, which `signoff/simulation.toml` holds. The sign-off configuration includes that file, and Inura's runner reads it too, so a bench and a hand deck see the same settings. Write each transient in a deck as `tran $tran_step STOP 0 $tran_step`. A deck holds no model library of its own, since the runner adds the corner's models as sign-off does. A deck names the project's files from `$ROOT`, which sign-off and `inura run` put in place in the deck's own text only. A control file that the deck sources therefore takes its paths from a variable that the deck sets, as `benches/neighbours.control` takes `benches` from the tracking deck. The timing page in `doc/` gives the study that chose the settings.

| Command | What it does |
|---|---|
| `make characterise` | fits the driver's G_m and V_i at every corner, finds the bias limits and the gain, picks Z_opt and the networks, and writes `benches/network.inc` and the characterisation page |
| `inura evaluate` | runs the sizing evaluator on the schematic at tt, ss and ff, each held power in its own short transient, and with `--against` compares it with a tracking bench run (sizing page) |
| `inura size` | searches the block's continuous sizes for the least worst tracking error over tt, ss and ff within the limits, and writes the best point into the schematics (sizing page) |
| `inura calibrate neighbours` | runs the tracking deck at tt, ss and ff, then with its first code forced to each code next to the one its rule chose, and prints each neighbour's predicted and measured tracking error (benches page) |
| `inura shape` | computes the least worst error of a square-law, an exponential and two hinge rises of VGB against the equation (2) target at tt, ss and ff, which the shape page explains |
| `make converge` | compares every pair of tolerance and step with a tight reference at tt, ss and ff, and prints the cheapest pair that agrees |
| `make converge-staircase` | compares every pair of step and trtol on the tracking staircase with a long-hold reference at tt, ss and ff, and prints the cheapest pair that agrees |
| `make solvers` | compares KLU with ngspice's default solver at tt, ss and ff |
| `make rate` | extracts both leaf cells and times the driver and the block, each on its schematic and with extracted cells |

| Folder | What it holds |
|---|---|
| `xschem/` | schematics and symbols |
| `cells/` | netlists written by xschem (generated, committed) |
| `layout/` | the KLayout script that draws the leaf cells |
| `signoff/` | the sign-off configuration, the locked specification table and the open items |
| `inura/` | the Python package: the batch ngspice runner, the shared settings, the unit conversions and equations, the line fit, the driver's line (`driver`), the bench networks (`networks`), the block's decks (`block`), the headroom table (`headroom`), the mismatch terms (`mismatch`), the code sweep and knee line (`knee`), the first code and the second staircase's rule in Python (`trim`), the characterisation run and page (`characterise`), the forced-code study (`calibrate`), the shape bound, the sizing evaluator and search (`sizing`), the sizes in the schematics (`schematic`), the benches' post script, and the convergence, truncation, solver and rate studies |
| `benches/` | the tracking, trim and PAE benches, the control scripts that the benches and their tests source (the line fit, the bias limits, V_low, the meeting powers, the staircase, the probe codes, the first code under carrier, the corner weights, the curve's tracking error and the second staircase's rule), and the ideal networks, input levels, code sweep and driver figures per corner (the last three generated by `inura characterise`, committed) |
| `tests/` | tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | starting sizes, characterisation, the shape of the curve with its plot and plot script, sizing with its search record, plot and plot script, timing, the design review, and the hand decks behind them |

## The inura command

`inura run DECK` runs an ngspice deck in `build/runs/NAME` with the kit's start-up file, the shared settings and one thread, and prints the `name = value` lines it printed. `--corner ss` runs it with the models of another corner of the specification table, which is tt by default. With several corners, such as `--corner tt ss ff`, the runs go at once, each in `build/runs/NAME_CORNER`, and the values of each corner follow a line `corner NAME`. It stops with an error on any ngspice error line, a failed measure, a missing or garbled value, or a non-zero exit. The corners sf and fs of the kit's cornerMOSlv library also run, with typical resistors and capacitors.

`inura characterise` is the characterisation step of the specification. It fits the large-signal G_m and V_i of the bare driver and of the driver stage at tt, ss, ff, sf and fs, finds V_high, V_low and the gain G, picks Z_opt from the stress bound, derives the ideal input match and output L-section, and sets the top input level. It then runs the operating points, the clamp and the DC gains at tt, ss and ff, 40 mismatch samples at tt, and the staircase at every trim code at tt, ss and ff. It also holds each code at a_low for the probe hold of the tracking bench. It reads the headroom table from those staircases, finds each corner's knee code and best code, and fits the knee line and the carrier line, which the tracking bench uses to choose its probe codes and to find its knee code. It writes `benches/network.inc`, `benches/code_sweep.control` (each corner's offset from the knee code to the best code, and VGB of every code at each held power for the local steps), `benches/characterisation.toml` and `doc/characterisation.md`, and prints the page. Run it again after any change to a schematic, and commit the four files.

`inura calibrate neighbours` measures the tracking deck's prediction of the codes next to its first code. With `--cases tests/cases` it also writes its runs of codes 3 and 4 at tt and the code sweep they used as test cases.

`inura converge`, `inura converge --staircase`, `inura solvers` and `inura rate` are the studies behind `make converge`, `make converge-staircase`, `make solvers` and `make rate`.
