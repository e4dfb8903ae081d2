# Gm pair in triode at slow_cold with a small quad

With 10 um quad devices at 0.75 mA each, the quad sources sat at 0.24 V at slow_cold, the Gm pair ran 62 mV into triode, and the channel gain fell from 12.2 dB at typ to 8.7 dB. A 20 um quad left only 10 mV of margin.

Fix: a 40 um quad keeps the Gm pair 51 mV and the tail 49 mV beyond saturation at slow_cold, and the gain is 13.5 dB at typ and 14.2 dB at slow_cold. The limiters were resized for the fourfold gate load.
