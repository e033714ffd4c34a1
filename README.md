# sugrid

sugrid is a Python library of layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Its first block is the capacitance-to-voltage converter (CVC) of a Lorentz-force MEMS magnetometer front end. Every device is a kit device from `$PDK_ROOT/ihp-sg13g2`, every cell is drawn by the project's own generators and netlisted with Hdl21, and every cell is judged by the `signoff` command.

## Set-up

Two commands do all the set-up on a machine that has the tools below:

    make          # builds every cell, then runs the sign-off
    make check    # builds every cell, runs the unit tests, then the whole sign-off

`make build` alone builds every netlist and layout from source into `build/`. The first target also makes `.venv` with Python 3.11 and installs the package with its dependencies, Hdl21 and ihp-hdl21 among them. `.ci/run` installs the Debian packages it uses, checks for the tools below and calls `make check`.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the faults |
| KLayout 0.30 | runs the layout generators, which place the kit's SG13_dev PCells |
| Magic, netgen | extraction and LVS inside `signoff` |
| ngspice | simulation inside `signoff` |
| Python 3.11 | the package, in `.venv` |

`signoff run signoff/cvc.toml` ends on its verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which holds every row, cell, fault and view not met or not built yet with its reason.

## Cells

| Cell | Contents | Sizes |
| --- | --- | --- |
| `rfc_quad` | input quad of the recycling folded cascode, M1a and M1b on inp, M2a and M2b on inn, common-centroid order ABCDDCBA | four halves, W = 96 um, L = 1 um, 16 fingers each |
| `rfc_mirror` | recycling mirrors M3a : M3b and M4a : M4b at 3 : 1, each diode closed through its cascode MX or MY, one interdigitated array | unit W = 16 um, L = 5 um; cascodes W = 8 um, L = 0.5 um |

Every size comes from `sugrid/sizing.py`, which writes `build/sizes/CELL.json`. The netlist generator and the layout generator both read that file. Each cell is a single row of fingers between dummies, inside a guard ring that carries the bulk net, with source and drain nets on Metal2 tracks below the row and gate nets on tracks above.

### Ports

| Cell | Port | Net |
| --- | --- | --- |
| `rfc_quad` | inp, inn | gates of the quad |
| | a, b | folding nodes, drains of M1a and M2a |
| | mirror3, mirror4 | drains of M2b and M1b, the diode nodes of the recycling mirrors |
| | tail | common source |
| | vss | guard ring and substrate |
| `rfc_mirror` | a, b | drains of M3a and M4a |
| | mirror3, mirror4 | gates of each mirror and drains of MX and MY |
| | vcas | cascode gates of MX and MY |
| | vdd | sources, guard ring and well |

## Commands

| Command | Result |
| --- | --- |
| `sugrid build [CELL ...]` | sizes, SPICE and GDS of the cells in `build/sizes`, `build/spice` and `build/gds` |
| `sugrid prim pair --w 24u --l 1u --fingers 8 --centroid ABBA --dummies 2` | a matched pair in `build/prim`; `--centroid ABCDDCBA` gives four devices |
| `sugrid prim mirror --ratio 3:1 --cascode --interdigitate` | a cascoded mirror in `build/prim`; `--w` is the width of one unit of the ratio |

Widths and lengths are given in um, with an optional `u` or `n`. A bad value is refused with a message before anything is written. Lengths must lie within the kit model's range of 0.13 um to 10 um.
