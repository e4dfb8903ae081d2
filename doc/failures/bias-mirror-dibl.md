# Bias mirror error from weak inversion

The first NMOS reference mirror, 16u/2u at 20 uA, ran in weak inversion, where drain-induced barrier lowering is strong (gds/Id about 0.3 /V), and its copies were 16% off.

Fix: 4u/2u, at a Vov of about 0.23 V. The error is now 4.6%, mostly from the same effect in MN1.
