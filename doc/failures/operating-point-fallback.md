# Operating point that silently fell back to a transient op

At ngspice's default iteration limit, the operating point of the whole front end sometimes failed, and ngspice went on with a transient op. That left the mixer tail in triode and the baseband gates off VCM, and some noise runs read about 0.5 dB worse with nothing in the output to say so.

Fix: itl1 = 500 in the simulator options of signoff/karif.toml, and every post script refuses a run whose log shows a transient op.
