Row soa_over, attempt 3: bank switches three times as wide
==========================================================

Change: bank switches of 30 um (ng=6) in place of 10 um (ng=2) in a copy, so
that a closed switch carrying the tone's current holds its drain less far
below vssa.

Run: soa bench at slow and cold, 3.6 V, on the copy (AAF Design Notes,
section 1.27).

Result: 108.7 ns fell to 32.0 ns, still above 20 ns; what is left is the
discharge of the bottom plates when every switch closes at power-down. Not
kept, because the row is still missed, each switch's drain junction and gate
load triple, and the banks would have to be trimmed again.
