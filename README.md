# Harlin

Harlin is a Python library of layout primitives for the thick-oxide devices of
IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos and rppd), together with the analog
blocks drawn from them. Every primitive is drawn with klayout.db. The unit MOS
is compared with the kit's own device cells through the kit's LVS extraction,
and the guard ring is not compared with them yet. The first block is the
linear transconductor of Noceti Filho, Schneider and Robert ("New CMOS OTA for
fully integrated continuous-time circuit applications", Electronics Letters,
1989). It is to be signed off over process corners, temperature, mismatch and
RC extraction. Its sign-off is still open, because the THD, common-mode span
and offset rows have no bench yet, so mismatch is not simulated, and
signoff/pending lists what remains. A chopped instrumentation amplifier built
from two of these cells comes next.

## 1. Set-up

Two commands do all the set-up from a clean clone.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | installs the Python dependencies and builds every view (netlist, GDS)        |
| `make test` | runs the unit and peer tests, then the whole sign-off                        |

`bash .ci/run` is what CI runs. It calls `make test`, prints the pending list
and passes with an empty HOME.

## 2. Tools

The flow needs the tools in the table below, at the versions found on the
machine where it was built. `PDK_ROOT` must name the folder that holds
`ihp-sg13g2`, and `PYTHON_EXE` a Python with the klayout module for the kit's
DRC and LVS scripts.

| Tool            | Version   | Used for                                        |
|-----------------|-----------|-------------------------------------------------|
| ihp-sg13g2 kit  | 0.3.0     | models, DRC and LVS decks, symbols              |
| Python          | 3.11.7    | primitives, layout script, tests                |
| klayout (PyPI)  | 0.30.12   | klayout.db in the layout script and tests       |
| KLayout         | 0.30.8    | the kit's DRC and LVS decks, peer PCells        |
| xschem          | 3.4.7     | schematic and netlist                           |
| ngspice         | 45        | benches                                         |
| Magic           | 8.3.629   | extraction inside `signoff`                     |
| Netgen          | 1.5.321   | LVS inside `signoff`                            |
| pytest          | 7 or later| unit and peer tests                             |
| signoff         | 1.6c      | the sign-off (required)                         |

The kit lists xschem 3.4.6 and ngspice 43 as its reference versions. This
machine serves xschem 3.4.7 and ngspice 45, which are used instead. The
klayout Python module is 0.30.12, while the KLayout program is 0.30.8.

## 3. Sign-off

`signoff` is a required tool, and only a last line of SIGNOFF PASS is signed
off. `make test` runs `signoff run` on every configuration in signoff/, which
are listed in the table below. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which holds one row for each figure not yet met
and each part not yet built. .ci/run fails unless every configuration ends in
SIGNOFF PASS or SIGNOFF OPEN.

| Configuration              | What it judges                                                        |
|----------------------------|-----------------------------------------------------------------------|
| signoff/primitives.toml    | DRC, LVS and extraction of the primitive test layouts (`make primitives`) |
| signoff/transconductor.toml| DRC, LVS and RC extraction of the block, and every bench on the extracted netlist at every corner and temperature, against the locked specification |

The primitive test layouts have no bench. signoff's analog kind fails its
spec check without one, so that item stands in signoff/pending as a row whose
reason starts with 'tool:', and DRC, LVS and extraction are what that
configuration judges.

## 4. Repository

The repository is arranged as in the table below.

| Path                  | Contents                                                   |
|-----------------------|------------------------------------------------------------|
| harlin/               | layer table, unit MOS, guard ring, peer extraction, ngspice runner |
| cells/transconductor/ | schematic, its generator, layout script, benches           |
| cells/primitives/     | generator of the primitive test layouts and their netlists |
| signoff/              | sign-off configurations, locked limits, pending list       |
| tests/                | pytest suites, and cases/ for inputs written here          |
| doc/                  | design review table, figures of the first build            |
| build/                | everything `make` builds (not committed)                   |
