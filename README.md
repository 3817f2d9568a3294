# lowtide

lowtide is a SKY130 standard-cell library built around the two-phase CPAL buffer of Hu, Xu and Xia ("Low-Power Adiabatic Sequential Circuits with Complementary Pass-Transistor Logic", Section II). The cells sit on `lowtide7t`, a 7-track row of 2.38 um with two first-metal tracks reserved for the power-clocks phi1 and phi2. Every layout is drawn by a Python generator, and every view is kept as source or rebuilt from source.

## Build and test

Two commands do everything on a fresh machine:

```
make        # Python environment in .venv, GDS and LEF of every cell, extraction,
            # Liberty at tt and ss, Verilog with specify blocks, and the routed
            # block lowtide_shift, all in build/
make test   # unit tests, the row-template check, the hvtp check, then
            # signoff run signoff/lowtide.toml
```

`make test` fails when `signoff` fails. `.ci/run` installs what it needs, calls `make test` and prints `signoff/pending` and its own run time.

`make views` copies the freshly built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`. signoff compares each pair on every run, so the committed views must be refreshed after a change to a layout, a schematic or the characteriser. The Verilog models in `verilog/` are kept as source, and only the block between the `// specify:` and `// end specify` lines is generated.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, benches and goals. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` |
| sky130A under `$PDK_ROOT` | layers, device models and rule decks |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; KLayout also streams the routed block and runs the hvtp check (`lowtide.layout.check_hvtp`), Magic extracts the block for the coupling check, and the project's own simulations run in ngspice |
| OpenROAD, with `$FLOW_HOME` holding the ORFS platform files | places and routes lowtide_shift (`make block`), which reads the sky130hd track file and OpenRCX rules from `$FLOW_HOME/platforms/sky130hd` |
| Python 3.11 with venv | generators and tests |
| OpenSTA (`sta`), Yosys | read the Liberty in the unit tests |
| Icarus Verilog (`iverilog`) | compiles the Verilog models in the unit tests. `.ci/run` installs the distribution's package when it is missing |

The generators place laygo2 templates on a placement grid of the row (0.46 um sites, with the rail, NMOS, gate-contact and PMOS rows of `lowtide/layout/template.py`) and route their pin bars on a routing grid of li1 columns and met1 tracks t0 to t6 joined by mcon. GDS is written with gdstk. laygo2 is installed from the package index. If it fails to install, the same generators draw through `lowtide/layout/plain.py`, which repeats laygo2's grid arithmetic on the same numbers, and `tests/test_layout.py` compares the GDS of both paths. That comparison runs only where laygo2 is installed, and it fails in CI (where `CI` is set) if laygo2 did not import. The CPAL buffer's templates carry their devices at the contacted pitch of 0.43 um, offset inside the template from the site on which it is placed, and its met1 jumpers run on a second grid whose columns are its contact columns.

## Layout of the repository

The Python package `lowtide` has four subpackages, one for each trade.

| Path | Contents |
|---|---|
| `lowtide/layout/` | the row template in numbers (`template.py`), SKY130 layers and rules (`tech.py`), device primitives, laygo2 templates and grids and their plain stand-ins, the cell canvas, GDS and LEF writers, the build command (`python -m lowtide.layout.build`), the row-template rules and pin access of each generated layout (`python -m lowtide.layout.check_template`), and hvtp.3 and hvtp.4 on the cells abutted in pairs and on the routed block (`python -m lowtide.layout.check_hvtp`) |
| `lowtide/layout/cells/` | one generator per cell, and the registry (`python -m lowtide.layout.cells`) |
| `lowtide/views/` | every ngspice run of the project on one thread (`ngspice.py`), the SPICE reader, the cells' logic models, waveform measurements, characterisation (`python -m lowtide.views.characterise`), the Liberty writer and the Verilog specify blocks (`python -m lowtide.views.specify`) |
| `lowtide/benches/` | the chain's flush and pattern, the chain figures (`python -m lowtide.benches.chain`), equations (1) to (3) of the reference (`python -m lowtide.benches.adiabatic`) and the kit chain's count (`python -m lowtide.benches.hdchain`), each the post step or command of a signoff bench, and the buffer's sizing study (`python -m lowtide.benches.study benches/study_variants.toml --out DIR`) |
| `lowtide/block/` | the routed block's pin-access check (`python -m lowtide.block.access`) and phase coupling outside the cells (`python -m lowtide.block.coupling`), and the flow's steps in Python: the phase straps and taps, the run report and the GDS stream |
| `block/`, `flow/` | the shift register lowtide_shift, and its OpenROAD and Magic Tcl steps with the driver `flow/run.py` (`make block`, doc/block.rst) |
| `benches/` | sign-off benches: the four-stage chain (at 100 and 10 MHz), the constant-data benches of each drive and the kit inverter chain, with the sizing study's variants |
| `cells/` | SPICE schematics, written from the device tables and never from the layout |
| `lef/`, `lib/`, `verilog/` | committed views |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, energy figures, the routed block and design review |
| `tests/` | unit tests, with case data in `tests/cases/` and planted faults in `tests/faults/` |

A bad input (an unknown cell, a missing view, a garbled schematic) stops the build with an error that names the cell or file, before any built file is overwritten.
