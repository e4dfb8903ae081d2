# Netlists broken by a PDK variable for another kit

A shell with PDK set to another kit made xschem look for the project's subcells under that kit's tree. The channel netlist came out with its subcells marked missing, and xschem exited 10.

Fix: the Makefile sets PDK to ihp-sg13g2 unconditionally.
