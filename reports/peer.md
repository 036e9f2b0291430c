# CharLib as a peer

CharLib 1.0.0 characterises INVx2 and NAND2xp5 at the flavour and corner of our library, on the kit's prepared netlists and the same model card, with the BSIM-CMG module loaded by `pre_osdi` from a models entry. It runs in an environment of its own with PySpice 1.5, the nearest served package to the modified PySpice that its README names. Its input ramps run from 0 to 100% of the supply over the slew index, so its slew axis is the header's index divided by the 10 to 90% span, and its tables are compared with ours at equal 10 to 90% input times where a run gives them. Each cell is run once in each simulator mode below, in a CharLib process of its own.

Made by `obringdelay peer --flavour R --corner tt --cell INVx2 --cell NAND2xp5 --python .venv-peer/bin/python` at commit 969b1b9. This run is not part of CI.

## Runs

| mode | cell | outcome | delay points started | BSIM-CMG module loaded | wall time |
|---|---|---|---|---|---|
| ngspice-shared | INVx2 | not run | 98 | yes | 10.6 s |
| ngspice-shared | NAND2xp5 | not run | 50 | yes | 6.7 s |
| ngspice-subprocess | INVx2 | not run | 0 | not shown | 3.3 s |
| ngspice-subprocess | NAND2xp5 | not run | 0 | not shown | 3.3 s |

The module counts as loaded where ngspice's messages in CharLib's output show the BSIM-CMG cards read as OSDI models. In subprocess mode PySpice does not pass those messages on.

### ngspice-shared, INVx2

CharLib stopped with `IndexError: prop_in_out`. The command was `.venv-peer/bin/charlib run ../scratch/peerbuild/peer/R_tt/ngspice-shared/INVx2`, and the end of its output, without the quoted source lines, reads:

```
Traceback (most recent call last):
IndexError: prop_in_out
During handling of the above exception, another exception occurred:
Traceback (most recent call last):
  File ".venv-peer/lib/python3.11/site-packages/charlib/characterizer/Characterizer.py", line 39, in <listcomp>
  File ".venv-peer/lib/python3.11/site-packages/charlib/characterizer/Characterizer.py", line 48, in characterize_cell
  File ".venv-peer/lib/python3.11/site-packages/charlib/characterizer/TestManager.py", line 339, in characterize
  File ".venv-peer/lib/python3.11/site-packages/charlib/characterizer/Harness.py", line 139, in average_propagation_delay
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Probe/WaveForm.py", line 303, in __getitem__
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Probe/WaveForm.py", line 295, in _get_item
IndexError: prop_in_out
```

### ngspice-shared, NAND2xp5

CharLib stopped with `PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed`. The command was `.venv-peer/bin/charlib run ../scratch/peerbuild/peer/R_tt/ngspice-shared/NAND2xp5`, and the end of its output, without the quoted source lines, reads:

```
2026-12-20 23:31:44,499 - PySpice.Spice.NgSpice.Shared.NgSpiceShared._send_char - ERROR - unrecognized parameter (nseg) - ignored
2026-12-20 23:31:44,505 - PySpice.Spice.NgSpice.Shared.NgSpiceShared._send_char - ERROR - Note: Starting dynamic gmin stepping
2026-12-20 23:31:44,507 - PySpice.Spice.NgSpice.Shared.NgSpiceShared._send_char - ERROR - Note: Dynamic gmin stepping completed
Traceback (most recent call last):
  File ".venv-peer/lib/python3.11/site-packages/charlib/characterizer/TestManager.py", line 384, in _run_delay
  File ".venv-peer/lib/python3.11/site-packages/charlib/characterizer/TestManager.py", line 478, in _run_delay_trial
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/Simulation.py", line 1214, in transient
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Simulation.py", line 119, in _run
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Shared.py", line 1192, in run
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Shared.py", line 851, in exec_command
PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed
```

### ngspice-subprocess, INVx2

CharLib stopped with `NameError: Expected label Circuit instead of Note`. The command was `.venv-peer/bin/charlib run ../scratch/peerbuild/peer/R_tt/ngspice-subprocess/INVx2`, and the end of its output, without the quoted source lines, reads:

```
Prefixed unit not found for 1e-15 J and power -15
Recognized INVX2_ASAP7_75T_R pin Y function as INV
Running input_capacitance for pin A of cell INVX2_ASAP7_75T_R
Traceback (most recent call last):
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/Simulation.py", line 1209, in ac
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Simulation.py", line 76, in _run
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Server.py", line 162, in __call__
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/RawFile.py", line 170, in __init__
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/RawFile.py", line 192, in _read_header
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/RawFile.py", line 243, in _read_header_field_line
NameError: Expected label Circuit instead of Note
```

### ngspice-subprocess, NAND2xp5

CharLib stopped with `NameError: Expected label Circuit instead of Note`. The command was `.venv-peer/bin/charlib run ../scratch/peerbuild/peer/R_tt/ngspice-subprocess/NAND2xp5`, and the end of its output, without the quoted source lines, reads:

```
Prefixed unit not found for 1e-15 J and power -15
Recognized NAND2XP5_ASAP7_75T_R pin Y function as NAND2
Running input_capacitance for pin A of cell NAND2XP5_ASAP7_75T_R
Traceback (most recent call last):
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/Simulation.py", line 1209, in ac
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Simulation.py", line 76, in _run
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/Server.py", line 162, in __call__
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/RawFile.py", line 170, in __init__
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/NgSpice/RawFile.py", line 192, in _read_header
  File ".venv-peer/lib/python3.11/site-packages/PySpice/Spice/RawFile.py", line 243, in _read_header_field_line
NameError: Expected label Circuit instead of Note
```

## Comparison

Not run, because no CharLib run gave tables.
