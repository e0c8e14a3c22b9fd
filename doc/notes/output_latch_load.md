# Sense amplifier mean offset from the output latch

The 30 offset samples of the first circuit had a mean of -16 mV, a bias
toward reading a one. Without mismatch the sense_offset bench gave -13.6 mV at
tt. With the output latch replaced by 3 fF on each output it gave 0.0 mV, and
with the latch's inputs swapped +13.6 mV, so the latch's loads were the cause.
outp drove an inverter whose nfet is in inversion while outp is precharged
high, and outn drove only the gate of an off pfet.

Two latches were tried before the fix, each without mismatch at tt:

- A NAND set-reset latch gave -50 mV. Its input nfets are in or out of
  inversion according to the stored bit, so the load follows the data.
- The first latch with its inverter and pull-up pfet copied onto the other
  side gave -3.7 or +4.0 mV according to the stored bit. The pull-up pfet on
  the side that holds a zero conducts as both outputs fall.

Fix: outp and outn each drive one inverter and nothing else. The inverters pull
q and qb down through 2 um nfets, a cross-coupled pair holds them, and q's
inverter (1.68/0.84) drives the pin. Without mismatch the offset is 0.09 mV
with either stored bit. The latch has 10 devices instead of 8, 64 more in the
macro.

The mean is an own row (sense_offset_mean, within 5 mV of zero on the same 30
samples as the sigma row). With the drawn amplifier and precharge the 30
samples gave a mean of +1.6 mV and a sigma of 5.9 mV (sense_offset at tt, CI
run at commit 5813894).

The latch later gained two hold gates, gn and gnb (1.5/0.15), which keep the
word while both amplifier outputs are low together (latch_hold, 12 devices;
sense_amplifier_regeneration.md). The current offset figures are in the
README.
