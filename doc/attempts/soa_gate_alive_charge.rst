Row soa_gate, attempt 2: charge cancellation on alive
=====================================================

Change: a half-width NMOS on alive, with source and drain joined and its
gate on ena, takes back the channel charge of xaliveclr as it turns off at
each wake-up.

Run: soa bench at typical, 3.6 V (AAF Design Notes, section 1.15).

Result: alive no longer falls 28 mV below vssa for 25 ns. The row stayed
missed at the five corners.
