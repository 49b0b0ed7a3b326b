# Records for the bgood checks

Small wrdata records in the layout of ngspice 45 (`wr_singlescale`, `wr_vecnames`), written by hand as a few breakpoints each, because the measurement treats a record as piecewise linear. PD falls at 10.05 us in the frontend records and at 7.835 us in the wake records, and OUT sits 3 mV (frontend) or 4 mV (wake) above VREF over the whole first hold.

| Record | Content | Expected |
|---|---|---|
| `frontend_good.dat` | bgood rises at 12 us and stays high | passes, residual 3 mV |
| `frontend_bgood_dips.dat` | bgood drops to 0.2 V from 400 to 402 us, inside the hold | fails, bias not good at 400.01 us |
| `frontend_no_bgood.dat` | no `v(bgood)` column | fails, missing column |
| `frontend_garbled_bgood.dat` | `1.8OOe+00` in the bgood column of line 9 | fails, cannot parse |
| `wake_chatter_on_ramp.dat` | IREF ramps to 10 uA over 200 us, bgood rises at 170 us, falls at 171 us and rises again at 173 us | passes, two rises, one fall, no steady fall |
| `wake_fall_at_full_iref.dat` | the same with a fall to 0.3 V from 210 to 211 us, after IREF is full and before READY at 215 us | passes, one steady fall |
| `wake_fall_in_hold.dat` | the same with a fall to 0.3 V from 600 to 603 us, inside the hold | fails, bias not good, with bgood's edges in the message |
