# lowtide

lowtide is a SKY130 standard-cell library built around the two-phase CPAL buffer of Hu, Xu and Xia ("Low-Power Adiabatic Sequential Circuits with Complementary Pass-Transistor Logic", Section II). The cells sit on `lowtide7t`, a 7-track row of 2.38 um with two first-metal tracks reserved for the power-clocks phi1 and phi2. Every layout is drawn by a Python generator, and every view is kept as source or rebuilt from source.

## Build and test

Two commands do everything on a fresh machine:

```
make        # Python environment in .venv, GDS and LEF of every cell, extraction,
            # Liberty at tt and ss, Verilog with specify blocks, and the routed
            # block lowtide_shift, all in build/
make test   # unit tests, the row-template check, then signoff run signoff/lowtide.toml
```

`make test` fails when `signoff` fails. `.ci/run` installs what it needs, calls `make test` and prints `signoff/pending` and its own run time.

`make views` copies the freshly built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`. signoff compares each pair on every run, so the committed views must be refreshed after a change to a layout, a schematic or the characteriser. The Verilog models in `verilog/` are kept as source, and only the block between the `// specify:` and `// end specify` lines is generated.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, benches and goals. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` |
| sky130A under `$PDK_ROOT` | layers, device models and rule decks |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; KLayout also streams the routed block, Magic extracts it for the coupling check, and the project's own simulations run in ngspice |
| OpenROAD, with `$FLOW_HOME` holding the ORFS platform files | places and routes lowtide_shift (`make block`), which reads the sky130hd track file and OpenRCX rules from `$FLOW_HOME/platforms/sky130hd` |
| Python 3.11 with venv | generators and tests |
| OpenSTA (`sta`), Yosys | read the Liberty in the unit tests |
| Icarus Verilog (`iverilog`) | compiles the Verilog models in the unit tests. `.ci/run` installs the distribution's package when it is missing |

The generators place laygo2 templates on a placement grid of the row (0.46 um sites, with the rail, NMOS, gate-contact and PMOS rows of `lowtide/template.py`) and route their pin bars on a routing grid of li1 columns and met1 tracks t0 to t6 joined by mcon. GDS is written with gdstk. laygo2 is installed from the package index. If it fails to install, the same generators draw through `lowtide/plain.py`, which repeats laygo2's grid arithmetic on the same numbers, and `tests/test_layout.py` compares the GDS of both paths. That comparison runs only where laygo2 is installed, and it fails in CI (where `CI` is set) if laygo2 did not import. The CPAL buffer is still drawn in cell coordinates and moves to the grids in its redesign.

## Layout of the repository

| Path | Contents |
|---|---|
| `lowtide/template.py` | the row template in numbers |
| `lowtide/tech.py`, `lowtide/primitives.py` | SKY130 layers and rules, device primitives |
| `lowtide/technology.py`, `lowtide/plain.py`, `lowtide/layout.py` | laygo2 templates and grids, their plain stand-ins, the cell canvas |
| `lowtide/cells/` | one generator per cell |
| `lowtide/gds.py`, `lowtide/lef.py`, `lowtide/build.py` | GDS writer, LEF writer and the build command |
| `lowtide/template_rules.py`, `lowtide/pin_access.py`, `lowtide/check_template.py` | the row-template rules on built GDS, pin access on each generated layout, and the command that runs both on every cell of the registry |
| `lowtide/characterise.py`, `lowtide/measure.py`, `lowtide/liberty.py` | ngspice characterisation, waveform measurements and the Liberty writer |
| `lowtide/specify.py` | Verilog specify blocks from Liberty, read with the `liberty-parser` package |
| `lowtide/pattern.py` | the chain's flush and data pattern, and the source block of a bench deck |
| `lowtide/chain.py` | the chain figures from the benches' waveforms |
| `lowtide/adiabatic.py` | equations (1) to (3) of the reference from an extracted CPAL netlist, run by signoff as the bench adiabatic |
| `lowtide/hdchain.py` | the kit inverter chain's count of C VDD^2 per output rise, the post step of the bench hdchain |
| `lowtide/ngspice.py` | every ngspice run of the project, on one thread, with the kit's section of models and a scan of the log |
| `lowtide/access.py`, `lowtide/coupling.py` | the routed block's pin-access check, and its phase-to-phase coupling outside the cells from Magic's extraction of the routed GDS |
| `block/`, `flow/` | the shift register lowtide_shift and its OpenROAD flow (`make block`, doc/block.rst) |
| `benches/` | sign-off benches: the four-stage chain, the constant-data benches of each drive and the kit inverter chain |
| `cells/` | SPICE schematics, written from the device tables and never from the layout |
| `lef/`, `lib/`, `verilog/` | committed views |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, energy figures and design review |
| `tests/` | unit tests, with case data in `tests/cases/` and planted faults in `tests/faults/` |

A bad input (an unknown cell, a missing view, a garbled schematic) stops the build with an error that names the cell or file, before any built file is overwritten.
