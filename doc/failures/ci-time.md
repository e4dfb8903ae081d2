# CI over its 30-minute aim (fixed)

`.ci/run` on a clean clone of commit 257c37c took 2,587 s on 8 cores, against an aim of 30 minutes. `signoff run signoff/karif.toml` spent 1,493 s on the rows and 990 s on the three planted faults. Most of the fault time is the model's fault, which reruns the whole model bench at all four corners (about 10 CPU-minutes and 7.5 minutes of wall time each, most of it in the 1.5 us comparison transient), and the corners did not all run at once. The rows' phase is set by the twelve rx_tran transients (four corners and eight mismatch samples at about 7 CPU-minutes each) beside four model benches, two rx_psrr sets, the mode-change and test-mode benches and the flow.

The same run also failed, because the model's fault broke the operating point of the model's RF deck at typ, so the row errored there instead of failing by its figure (gain_error_db read 5.5 to 6.8 dB at the other three corners). model_rf.sp now carries the same operating-point aids as rx_nf.

The fix was to aim the circuit fault that moves the model at a short row. A slip in the LNA's replica diode changes the LNA gain that the fit reads, so the model moves with the circuit (model gain 6.05 dB against 30.63 dB at typ, run `fmodel`). The same slip fails s11 at every corner (run `fs11`), so its fault reruns only rx_s11. We also timed the fault phase with a toy configuration. signoff runs the faults side by side and gives each about an equal share of the cores, so a long fault gets two of eight cores however short the others are.

`.ci/run` on a clean clone of commit e29d7d4 then took 1,431 s: 1,310 s for the rows and 30 s for the three faults, with every row passed and SIGNOFF PASS. A larger time step in rx_tran (15 or 20 ps at most against 10 ps) was tried at typ (runs `step15` and `step20`) and saved too little. The step is set by the local truncation error for most of the run, and the image rejection moved from 91.7 to 73 dB.
