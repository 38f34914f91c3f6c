# Icarus takes the typical value of an SDF triple

Seen: the timed self-check read OpenSTA's SDF with "SDF ERROR: Chosen value not
defined" on the VOLTAGE and TEMPERATURE lines, and 304 "TIMINGCHECK not
supported" warnings a run.

Cause: OpenSTA writes every triple as (min::max) with an empty typical value,
and Icarus picks the typical one unless told otherwise. Its timing checks are
not simulated at all.

Fix: flow/sdf_prepare.py writes a copy with one value in every triple (the
maximum at the slow Liberty, the minimum at the fast one), the header's triples
included, and the TIMINGCHECK blocks and the DATE line left out. The
conditional IOPATHs are folded into the unconditional one as their largest or
smallest delay, since Icarus ignores path conditions. read_reports.py now fails
a self-check log with any SDF error or warning.
