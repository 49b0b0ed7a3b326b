# Recorded noise runs

Each folder holds the `run.log` and `noise_totals.txt` of one ngspice run of the noise bench at tt on the schematic, as the noise script reads them. They are run records, not hand-written files, so the tests see the exact layout ngspice 45 writes.

| Folder | How it was made |
|---|---|
| `tt_frontend_open` | `signoff sim signoff/photofront.toml noise --corner tt --schematic`, the two files copied from its run folder |
| `tt` | the same deck with the five blocks instantiated at the top level instead of inside the bench copy `frontend_open`, so the device names start at `xmem`, `xtia` and `xbias` |

A change of device names in pf_mem or pf_tia needs both records made again, since the script requires every listed device.
