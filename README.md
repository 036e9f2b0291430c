# obringdelay

obringdelay predicts the delay of an inverter chain and its change for a small supply step (the jitter) from ngspice sweeps of the ASAP7 BSIM-CMG devices. The method is the triangle current model of "CMOS Inverter Delay Model Using the Triangle-shaped Waveform of Output Current" (Deuk-Sung Choi, published in Korean). One fin of each device type is swept at nine supplies around the corner's nominal supply, and the saturation threshold V_TA, the transconductance factor K and three drive currents are extracted and smoothed in V. A 10-stage FO3 chain of INVx2 is then simulated at ten training points, and the two free parameters of the triangle model (r and C_L) are fitted to those delays and jitters. The weighted-Idsat and effective-drive-current models are computed beside it for comparison. The chain model is played back by `signoff` against direct transistor-level runs at supply and load points that no fit used, and its worst error must stay within the specification's 5% or 2 ps. The current release covers INVx2 at tt in the R, L and SL flavours and signs off R and SL. The ring oscillator, logical effort, Liberty, OpenSTA timing and Yosys mapping are later steps, and each stands in `signoff/pending` until it is built. The method and the testbenches are described in `doc/obringdelay.rst`.

## Set-up

The tools below come with the machine and are not installed by the project.

| tool | use |
|---|---|
| ngspice 45 with OSDI | device sweeps and chain transients (BSIM-CMG is loaded as an OSDI module) |
| `signoff` | the project's sign-off command |
| OpenSTA (`sta`) | timing of the chain and the ring against the written Liberty (later step) |
| Yosys | mapping a small design onto the written Liberty (later step) |

Two environment variables must be set. The kit is read in place and never copied into the repository.

| variable | read from it |
|---|---|
| `PDK_ROOT` | `$PDK_ROOT/asap7`: model cards `models/ngspice/7nm_{TT,SS,FF}.pm`, the module `models/osdi/bsimcmg.osdi` and the cell netlists `netlist/asap7sc7p5t_28_{R,L,SL}.sp` |
| `FLOW_HOME` | `$FLOW_HOME/platforms/asap7/lib/NLDM`: the shipped NLDM Liberty of the INVBUF library, whose header gives the supply, temperature, thresholds, units and table templates |

`OBRINGDELAY_BUILD` can move the build folder (default `build`). Note that the signoff bench reads the parameter files from the same place, so it must then be set for `signoff run` too. signoff itself always writes under `build/signoff`, and the report reads the bench results from there.

Python 3.11 or later is needed. `make` creates the virtual environment `.venv` from `pyproject.toml` and installs numpy, scipy, liberty-parser, jinja2 and pytest into it. Note that liberty-parser is the package used to read the Liberty header.

## Use

```
make                # characterise, sign off R and SL at tt, write reports/chain.md
make test           # unit tests
make characterise JOBS=4
```

`make` runs the main job. It characterises INVx2 chains for R, L and SL at tt, runs `signoff` for R and SL at tt, and writes `reports/chain.md` with the parameters, the errors of the three stage models at the unseen points, their histograms and the threshold definition study. Every variant is signed off even when an earlier one fails, and the target fails if any did. `make test` runs the unit tests with pytest. Some of them run ngspice and read the kit, so both environment variables must be set for them too.

| target | does |
|---|---|
| `all` (default) | same as `report` |
| `setup` | creates `.venv` and installs the package with its test extra |
| `characterise` | device sweeps, training chain runs and stage fits for each of `FLAVOURS` at `CORNER`, written to `build/params/FLAVOUR_CORNER.toml` |
| `signoff` | `signoff run signoff/obringdelay.toml -D flavour=F -D corners=CORNER` for each of `SIGNOFF_FLAVOURS` |
| `report` | writes `reports/chain.md` from the parameter files and the signoff bench results |
| `test` | `pytest -q` in `.venv` |
| `clean` | removes `build/`, including the simulation cache |

| variable | default |
|---|---|
| `FLAVOURS` | `R L SL` |
| `SIGNOFF_FLAVOURS` | `R SL` |
| `CORNER` | `tt` |
| `JOBS` | empty (one ngspice process per CPU) |
| `PYTHON` | `python3`, the interpreter that creates `.venv` |

The package can also be called directly.

| command | does |
|---|---|
| `.venv/bin/python -m obringdelay characterise --flavour SL --corner tt [--jobs N]` | one flavour and corner, prints r, C_L, C_L,meas and k_weight |
| `.venv/bin/python -m obringdelay bench chain` | the chain bench, run by signoff only (it needs the `SIGNOFF_*` variables) |
| `.venv/bin/python -m obringdelay report --variant R-tt [--variant SL-tt] [--output FILE]` | the chain report, default `reports/chain.md` |

## Sign-off

A variant is signed off with `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt`. Its name is `obringdelay-R-tt`, and its results are written under `build/signoff/obringdelay-R-tt/` (`report.json`, `spec/table.md`, and the runs of the bench). Only the last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` and `SIGNOFF ERROR` are not. Note that OPEN and PARTIAL exit with status 0, so a zero exit status alone does not show a pass.

The pending list is `signoff/pending`. It holds a row (`plan:ITEM  reason`) for every part of the specification that is not built yet, and it never holds an accuracy figure. `tests/test_pending.py` fails when a row names the chain, ring or OpenSTA spec rows, the kit reference median, or an arc delay or slew, so a missed accuracy gate fails CI instead of standing as pending.

## CI

`.ci/run` runs from the repository root, in this order:

1. It checks that `ngspice`, `sta`, `yosys` and `signoff` are on PATH, that ngspice is version 45, and that `PDK_ROOT` and `FLOW_HOME` are set, and stops if not.
2. It installs `make`, `git` and `patch` with apt-get where they are missing.
3. It runs `make setup` and then `make test`.
4. It characterises R and SL at tt.
5. It runs `signoff run signoff/obringdelay.toml -D flavour=F -D corners=tt` for R and for SL.
6. It prints `signoff/pending`.

It prints the time and exit status of each step and the total time. CI fails when a check, the setup, the unit tests or the characterisation fails, or when either signoff run exits non-zero. The tools that come with the machine are checked and never installed over.

## CI time

The times below were printed by `.ci/run` at commit e9091ab, each on a fresh clone with an empty HOME, once on all 8 cores of the development machine and once under `taskset -c 0,1`.

| step | 8 cores | 2 cores |
|---|---|---|
| apt packages | 0 s | 0 s |
| python environment | 42 s | 49 s |
| unit tests | 39 s | 62 s |
| characterise R and SL at tt | 51 s | 93 s |
| signoff R at tt | 82 s | 128 s |
| signoff SL at tt | 56 s | 113 s |
| total | 271 s | 445 s |

## Repository layout

| path | holds |
|---|---|
| `obringdelay/` | Python package: header conditions, netlist preparation, simulation layer, device extraction, stage models and fits, flow, signoff bench, report, command line |
| `decks/` | ngspice deck templates (`iv.sp` device sweep, `chain.sp` inverter chain) |
| `signoff/` | signoff configuration, limits, corner files (`signoff/corners/`) and the pending list |
| `tests/` | unit tests |
| `tests/cases/` | Liberty headers written for the tests |
| `tests/faults/` | the planted fault patch |
| `doc/` | reference manual and design review |
| `reports/` | short Markdown reports written by `make` (`chain.md`), committed |
| `.ci/` | the CI script `run` |
| `build/` | parameter files, results, runs and the simulation cache (not committed) |
