# lowtide

lowtide is a SKY130 standard-cell library built around the two-phase CPAL buffer of Hu, Xu and Xia ("Low-Power Adiabatic Sequential Circuits with Complementary Pass-Transistor Logic", Section II). The cells sit on `lowtide7t`, a 7-track row of 2.38 um with two first-metal tracks reserved for the power-clocks phi1 and phi2. Every layout is drawn by a Python generator, and every view is kept as source or rebuilt from source.

## Build and test

Two commands do everything on a fresh machine:

```
make        # Python environment in .venv, GDS and LEF of every cell, extraction,
            # Liberty at tt and ss and Verilog with specify blocks, all in build/
make test   # unit tests, the row-template check, then signoff run signoff/lowtide.toml
```

`make test` fails when `signoff` fails. `.ci/run` installs what it needs, calls `make test` and prints `signoff/pending` and its own run time.

`make views` copies the freshly built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`. signoff compares each pair on every run, so the committed views must be refreshed after a change to a layout, a schematic or the characteriser. The Verilog models in `verilog/` are kept as source, and only the block between the `// specify:` and `// end specify` lines is generated.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, benches and goals. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` |
| sky130A under `$PDK_ROOT` | layers, device models and rule decks |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Python 3.11 with venv | generators and tests |
| OpenSTA (`sta`), Yosys | read the Liberty in the unit tests |

The generators draw on laygo2 templates and grids and write GDS with gdstk. laygo2 is installed from the package index; if it ever fails to install, the generators fall back to plain gdstk and draw the same shapes (a unit test compares both paths).

## Layout of the repository

| Path | Contents |
|---|---|
| `lowtide/template.py` | the row template in numbers |
| `lowtide/tech.py`, `lowtide/primitives.py`, `lowtide/layout.py` | SKY130 layers and rules, device primitives, laygo2 templates and grids |
| `lowtide/cells/` | one generator per cell |
| `lowtide/gds.py`, `lowtide/lef.py`, `lowtide/build.py` | GDS writer, LEF writer and the build command |
| `lowtide/check_template.py` | the row-template check on built GDS and LEF |
| `lowtide/characterise.py`, `lowtide/measure.py`, `lowtide/liberty.py` | ngspice characterisation, waveform measurements and the Liberty writer |
| `lowtide/specify.py` | Verilog specify blocks from Liberty |
| `lowtide/chain.py` | the chain figures from the benches' waveforms, and the data of the chain's source |
| `benches/` | the four-stage chain bench and the constant-data bench, which signoff simulates |
| `cells/` | SPICE schematics, written from the device tables and never from the layout |
| `lef/`, `lib/`, `verilog/` | committed views |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet and design review |
| `tests/` | unit tests, with case data in `tests/cases/` and planted faults in `tests/faults/` |

A bad input (an unknown cell, a missing view, a garbled schematic) stops the build with an error that names the cell or file, before any built file is overwritten.
