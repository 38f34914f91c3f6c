# Agreement with levels fixed before the windows

Seen: the agreement bench gave the model each live column's level averaged over
the 8 counts before that column's own transistor output edge, so the model's input
depended on the transistors' decision times (review item P2). Without them, with
window means, fraction_diff_lsb read 0.18 / 0.21 / 0.42 / 0.20 (note "Agreement:
the column lines move within a window").

Change: the agreement bench gives each live column its mean over the 8 counts
before the first reset window and before the first signal window open
(benches/lib/agreement_levels.sp), the replica groups their window means as
before. The model carries the kick of the other columns' trips on every column
(cmp_kick's kick_lsb_per_column, -0.000380 LSB per tripped column at tt) and the
count's boundary (level_shift's count_boundary_ns, 0.228 ns at tt).

Run: `signoff sim signoff/pier_slope.toml agreement --corner tt --out build/a1` at
ea6869e, 24 min 17 s. code_diff_lsb 1 (columns 1, 2 and 4 one lower on the model),
fraction_diff_lsb 0.4132 (column 2). Every reset crossing is 0.018 count early on
the model and the signal crossings are early by 0.080, 0.431, 0.336 and 0.198
count in columns 1 to 4. Both rows are met at tt.

Cause of the early signal crossings: the live columns' levels before the signal
window lie 117 to 123 uV above their means over it, so the column lines fall by
more than 0.1 mV within the window on transistors. The model, given the level
before the window, sees a smaller step. The cmp_kick bench drives its live
columns from stiff sources, so its kick holds the shared bias lines' share only,
and it points the other way (an earlier trip). The model was rerun by hand on the
same run's parameter and level files (build/exp, outside the bench):

| model input | fraction_diff_lsb | worst column | code_diff_lsb |
|---|---|---|---|
| as the bench gives it | 0.4132 | 2 | 1 |
| kick set to 0 | 0.3763 | 2 | 1 |
| boundary set to 0 | 0.4132 | 2 | 1 |
| live columns at their window means (not a fixed level, for comparison) | 0.2125 | 2 | 1 |

The boundary moves no code in this run, as no crossing lies within 0.027 count
before a clock edge.

Open: the other corners have not been run. At ss_hot the column lines moved most
(0.42 with window means), so fraction_diff_lsb may exceed 0.5 there. The model
needs the column line's own kick per tripped column, which a cmp_kick run with
its live columns on the pixel model, column sink and 2 pF line would give.
