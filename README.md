# talshift

talshift generates level shifters and isolation cells for IHP SG13G2 as slices one sg13g2_io pad pitch wide, placed between the 1.2 V core and the 3.3 V pad ring. The plan of the library is in the project's architecture document.

## Set-up and use

A fresh machine with the kit under `PDK_ROOT` needs two commands:

| command | what it does |
|---|---|
| `make` | builds every view under `build/` |
| `make test` | runs the unit tests and prints `signoff/pending` |

`.ci/run` creates both virtual environments (`.venv` with klayout, networkx and pytest, `.venv-hdl21` with hdl21 7.0.0 and ihp-hdl21 7.0.0) and then runs `make test`.

## Sign-off

The project needs the machine's `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. `signoff/talshift.limits.toml` is the locked specification. Every item that is not met or not built yet stands in `signoff/pending` with its reason. At present no cell is drawn, so `signoff run` is not yet part of `make test`, as the pending list says.
