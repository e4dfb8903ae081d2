# Model intercept 1 to 3.5 dB above the transistors

The model's IIP3 read -16.65 dBm at typ and -16.50 dBm at slow_hot (runs `base_typ` and `slow_hot1`, extracted channel), where the transistor two-tone reads -17.55 and -19.99 dBm at -40 dBm per tone. Its only third-order terms were the Gm stage and the baseband stage, read from a 1 MHz tone at the Gm input with the quad frozen. A frozen quad hides the quad's own distortion and the Gm stage's at RF with the quad switching, and these grow at 1.08 V and 85 C. Running, the Gm stage and quad give -12.9 1/V^2 at typ and -24 1/V^2 at slow_hot at the Gm input (runs `run_typ1` and `run_slow_hot1`), against -7.2 frozen at typ (run `base_typ`). The RF gain also came from a frozen .ac with a loading estimate, 0.24 dB above the running gain at typ.

Fix: one transient of the whole front end with both quads running (`model_running.sp`) gives the running RF gain, the conversion factor, the compression of the Gm stage and quad and of the baseband stage, and the LNA's product at 2 f1 - f2. The model carries a cubic at the pin for the LNA, the Gm stage and the quad, and the baseband stage's at the gate. The first version read the compression at -30 dBm. It put the model 0.40 dB above the transistors at typ and 0.73 dB at slow_hot (runs `run_typ1` and `run_slow_hot1`), so the large tone was lowered to -35 dBm, near the envelope peak of the two-tone at -40 dBm per tone. The behavioural model's record gives the figures at every corner.

The LNA's gain change with the large tone is a shift of its gate bias that relaxes over about 0.4 us, not a cubic (run `running_long_typ`), so it is kept out of the compression fit.
