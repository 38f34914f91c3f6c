# Rebuilding the co-simulation object crashed the runs using it

Seen: channel_m2 and channel_full at tt, running, both ended with ngspice exit
code -11 (a segmentation fault) a few minutes after `make unit` had rebuilt
build/cosim/channel_logic_n4.so (the Makefile had changed, so the object was
out of date).

Cause: the rule copied the new object over the old file in place; ngspice maps
that file while it runs, so the running simulations saw its pages change.

Fix: the rule copies to a temporary name and renames it into place, so a
running ngspice keeps the old file and a new run loads the new one.
