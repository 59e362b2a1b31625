# Eldref

Eldref sizes, draws and proves a sub-1 V current-mode bandgap reference, eldref_bgr, on SKY130. The reference gives 0.6 V from a supply of 1.4 V to 1.95 V over -40 °C to 125 °C. This release holds the sizing engine, which turns a specification into a sizing from the kit's simulated devices, and the whole core as an xschem schematic with its opamp, start-up and power-down, for two supply windows. ngspice benches prove it at every corner of the specification, including start-up from every initial state of a fixed list, start-up in mismatch samples and output noise. The schematic is split into the cells of the layout. The PNP array, the resistor array, the mirror bank and the two capacitors are laid out in Magic from that sizing and taken through DRC, LVS and extraction, and the opamp, the start-up and the top cell follow.

## Setting up

```
make
make test
```

`make` builds every view from source into build/. `make test` runs the project's own tests and ends with a line of the form `N passed, N failed`.

The sizing of a window is written by the engine from its specification in spec/.

```
bin/eldref size spec/eldref_bgr.yaml
```

This writes views/eldref_bgr.sizing.yaml, which the layout generators and schematic scripts read. The engine nulls the temperature coefficient on the simulated core, which takes a minute or two a window. `make sizing` writes the sizing of every window in spec/, and `make check-sizing` fails when a committed sizing differs from what the engine writes now. `make` itself never sizes a window, and it stops with the command to run when a window in spec/ has no sizing yet.

| Command | Does |
|---|---|
| `bin/eldref size SPEC [-o FILE] [-first]` | a window's sizing, by default views/NAME.sizing.yaml, and with `-first` the sizing before the null |
| `bin/eldref limits SPEC [-o FILE]` | a window's limits from the default rows, by default build/NAME/NAME.limits.toml |
| `bin/eldref window SPEC` | a window's benches, limits and sign-off configuration under build/NAME |
| `make loop` | return ratio, phase and gain margin, opamp gain and output conductance of the schematic at every corner and supply end |
| `make crossings` | VREF at every crossing of process, temperature end, supply end and passives for each window, and PSRR at sf, -40 °C and 1.35 V |
| `make studies` | the studies outside CI: resistor R(T), loop step, start-up with opamp offset, noise contributors, the mismatch budget and the temp bench at three steps |

bin/eldref runs from any folder. It reads SPEC and FILE from the folder it is started in, writes its default outputs under the project root and names each file in its messages by its path in the project. Before it simulates anything it refuses a specification that it cannot read or whose name key differs from its file name, a FILE that is a folder or the specification itself, and an output in a folder that it cannot write. The first line of a sizing names the specification by its path in the project, so a sizing written from another folder still passes `make check-sizing`. A specification outside the project is named by its full path, which `make check-sizing` does not accept, so a sizing to be committed is written from spec/.

## A new window

A window is a specification in spec/, with the keys of doc/design.rst, section Specification, and a name key equal to its file name. These steps take it to a signed-off schematic.

```
bin/eldref size spec/NAME.yaml
make
signoff run build/NAME/NAME.toml
```

`bin/eldref size` writes views/NAME.sizing.yaml, or refuses a window that misses a headroom rule and names the corner and the missing millivolts. `make` types out, draws and netlists the window under build/NAME from that sizing and ends with `bin/eldref window`, which writes the window's line and temp benches, its limits and its configuration build/NAME/NAME.toml. `signoff run` then signs off the window against those limits, which carry the rows of the default window to its own supply ends.

`bin/eldref limits` and `bin/eldref window` write the same limits and configuration without the build, for a look at the rows and benches. A single bench runs with `signoff sim build/NAME/NAME.toml BENCH --schematic --corner tt`. Commit views/NAME.sizing.yaml with the specification, because `make check-sizing` sizes every window in spec/ and fails on one without a committed sizing. CI signs off only the two windows of signoff/.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | layout generators and the layout check |
| xschem 3.4 | schematics and their netlists |
| ngspice | simulation |
| netgen, KLayout | used by signoff for LVS and DRC |
| tclsh with tcllib | the sizing engine and tests |
| signoff | the project's sign-off |

| Variable | Sets | Default |
|---|---|---|
| `PDK_ROOT` | the folder that holds the kit | none, and `make` stops without it |
| `PDK` | the kit | sky130A |
| `ELDREF_JOBS` | ngspice runs at a time in the sizing engine, the tests and the studies | half the cores that `nproc` counts, rounded up |

The default of `ELDREF_JOBS` leaves half of a shared machine to its other runs. .ci/run sets it to every core, because the CI machine runs nothing else.

## Sign-off

Sign-off is the machine's `signoff` command, which the project configures in signoff/eldref_bgr.toml for the default window and in signoff/eldref_bgr_1v62_1v95.toml for the window of 1.62 V to 1.95 V, and never changes.

```
signoff run signoff/eldref_bgr.toml
signoff run signoff/eldref_bgr_1v62_1v95.toml
```

Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds each row, cell and fault of the specification that is not built or not met yet.

## Continuous integration

.ci/run installs the packages it uses, checks the committed sizings with `make check-sizing`, builds every view from a clean build/, runs `make test`, runs `signoff run` whole on both windows, prints the time of each check from report.json and prints signoff/pending. It fails when either window's sign-off fails. The two windows' runs go side by side at one priority, so that the second fills the core that the default window's faults leave idle.

On a clean clone with an empty HOME and held to 2 cores with taskset, .ci/run exited 0 in 6698 s for commit a15280f. By the times of the files it wrote, the sizing check took about 560 s and the build with `make test` about 650 s. By report.json the default window's spec checks then took 4516 s and its faults 1050 s, and the second window's spec checks 4572 s beside them. The same machine had taken about 205 s for the sizing check and 183 s for the build and tests of commit 6734aa1, so it ran about three times slower than then, and these times say little of CI's own machine.
