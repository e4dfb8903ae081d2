# CI over its 30-minute aim

`.ci/run` on a clean clone of commit 257c37c took 2,587 s on 8 cores, against an aim of 30 minutes. `signoff run signoff/karif.toml` spent 1,493 s on the rows and 990 s on the three planted faults. Most of the fault time is the model's fault, which reruns the whole model bench at all four corners (about 10 CPU-minutes and 7.5 minutes of wall time each, most of it in the 1.5 us comparison transient), and the corners did not all run at once. The rows' phase is set by the twelve rx_tran transients (four corners and eight mismatch samples at about 7 CPU-minutes each) beside four model benches, two rx_psrr sets, the mode-change and test-mode benches and the flow.

The same run also failed, because the model's fault broke the operating point of the model's RF deck at typ, so the row errored there instead of failing by its figure (gain_error_db read 5.5 to 6.8 dB at the other three corners). model_rf.sp now carries the same operating-point aids as rx_nf.

Not fixed yet. Ways to look at are a model fault aimed at a row whose bench is short, a comparison transient that ends sooner after the settle release, and checking how signoff schedules the fault runs.
