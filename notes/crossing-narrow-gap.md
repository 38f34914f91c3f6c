# Crossings: the narrow supply gap runs slow and hot

The crossing at the level shifters' narrowest supply gap (vdd 3.0 V, vddl
1.32 V) needed a process and a temperature. Among the sign-off corners ls_up was
slowest at ss_hot, and in scratch runs at this supply pair ss at 85 C was worse
than ss at -20 C and ff at 85 C on every edge. The crossing ss_hot_narrow_gap in
benches/crossings.toml is therefore ss at 85 C.
