Relock failures after large fraction steps
==========================================

The relock case (each step from its own cold start at N = 10.3966, band 4 at
mid-code, tt example parameters, model) relocked within 1.5 to 1.6 us after
steps of 1 MHz either way and 50 MHz up, in 3.3 us after 100 MHz up, and in
10.0 and 9.8 us after 50 and 100 MHz down. With the latest logic the same
steps take 1.6, 1.7, 5.9, 9.9 and 9.9 us. On the steps down a stop went
missing in lock about 170 cycles after the write, when the retuned code and
the new N took effect. With the logic before its latest path changes, the
50 MHz step down lost lock there and the sequencer restarted the calibration.

With the DAC's gain scaled by 0.9 or 1.1 after calibration (about the code in
use, so the frequency does not jump), steps of 1 MHz still relock in 1.6 us,
but with the earlier logic every step of 50 or 100 MHz lost lock once the
hold-off of 100 cycles ended. With the latest logic 50 MHz up relocks in 4.4
to 4.8 us and 50 MHz down at a gain of 1.1 in 9.5 us, and the other five
steps still lose lock. The feed-forward then leaves 5 to 10 MHz of frequency error, which gives
more than Tc / 4 of phase error for longer than 16 cycles.

On the steps down the retuned code is right (353 against 352 from the
table), but the divided edge lands up to 1.6 T early in the first cycles after
the retune. With q near -1 that puts the stop below the TDC's dead zone (the
interval -latency_s, 0.67 ns at tt), and 8 or 9 of the first 30 conversions
read the rest state (intervals down to 0.12 ns). The loop then takes about
1000 cycles to pull the last period of phase in. The steps up keep every
interval above 1.4 ns and settle within 20 cycles of the retune.

Most of each relock time is the retune itself. About 160 cycles of serial
arithmetic pass between the fraction write and the new N and code, and the
model counts the relock time from the write. The causes of the failures lie in the sequencer (the timing of the divider restart
against the integral load, the hold-off length and the loss threshold while a
step settles), so the relock row stays missed until the sequencer changes.
