# Notch loss over 0.3 dB from a wide baseband pair

Widening the baseband input pair to 240u/0.5u for lower noise took the notch loss at 1 MHz to 0.43 dB, because the pair's gate capacitance divides against the 15 pF coupling cap.

Fix: the pair is held at 160u/0.4u, which gives 0.27 dB.
