# Eldref

Eldref sizes, draws and proves a sub-1 V current-mode bandgap reference, eldref_bgr, on SKY130. The reference gives 0.6 V from a supply of 1.4 V to 1.95 V over -40 °C to 125 °C. This release holds the sizing engine, which turns a specification into a sizing from the kit's simulated devices, and the whole core as an xschem schematic with its opamp, start-up and power-down, for two supply windows. ngspice benches prove it at every corner of the specification, including start-up from every initial state of a fixed list, start-up in mismatch samples and output noise. The first two cells of the core, the PNP array and the resistor array, are laid out in Magic from that sizing and taken through DRC, LVS and extraction.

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

This writes views/eldref_bgr.sizing.yaml, which the layout generators and schematic scripts read. The engine nulls the temperature coefficient on the simulated core, which takes a minute or two a window. `make sizing` writes the sizing of every window in spec/, and `make check-sizing` fails when a committed sizing differs from what the engine writes now.

| Command | Does |
|---|---|
| `bin/eldref window SPEC` | a window's benches and sign-off configuration under build/NAME |
| `make loop` | return ratio, phase and gain margin, opamp gain and output conductance of the schematic at every corner and supply end |
| `make crossings` | VREF at every crossing of process, temperature end, supply end and passives for each window, and PSRR at sf, -40 °C and 1.35 V |
| `make studies` | the studies outside CI: resistor R(T), loop step, start-up with opamp offset, noise contributors, the mismatch budget and the temp bench at three steps |

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | layout generators and the guard-ring check |
| xschem 3.4 | schematics and their netlists |
| ngspice | simulation |
| netgen, KLayout | used by signoff for LVS and DRC |
| tclsh with tcllib | the sizing engine and tests |
| signoff | the project's sign-off |

The kit is found through `PDK_ROOT`, with `PDK` set to sky130A.

## Sign-off

Sign-off is the machine's `signoff` command, which the project configures in signoff/eldref_bgr.toml for the default window and in signoff/eldref_bgr_1v62_1v95.toml for the window of 1.62 V to 1.95 V, and never changes.

```
signoff run signoff/eldref_bgr.toml
signoff run signoff/eldref_bgr_1v62_1v95.toml
```

Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds each row, cell and fault of the specification that is not built or not met yet.

## Continuous integration

.ci/run installs the packages it uses, checks the committed sizings with `make check-sizing`, builds every view from a clean build/, runs `make test`, runs `signoff run` whole on both windows, prints the time of each check from report.json and prints signoff/pending. It fails when either window's sign-off fails. The second window's run starts beside the first at the lowest priority, because the faults of the default window run last for many minutes on one core each, and the second run then fills the idle core.

On a clean clone with an empty HOME and held to 2 cores with taskset, .ci/run exited 0 in 2591 s on 2026-12-25 for commit 7858bc4. The sizing check took 243 s and the build with `make test` 190 s. The default window's sign-off then took 1620 s, with spec checks of 909 s and faults of 710 s, and the second window's, at the lowest priority beside it, 2157 s, with spec checks of 2156 s and DRC of 432 s. Simulations held to the machine's other six cores ran beside it throughout.
