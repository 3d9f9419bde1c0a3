Design review
=============

The plan's design review worked concrete cases through it by reading and hand calculation, from the requirements alone, before any design work. Each fault below came with a failing case, and the plan was changed as the fix column says. No limit was eased. A second round, also by reading only, added row 10. The last column names the test or sign-off row that covers each fault, and says so where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 0.1 uA of bias in each core and one unscaled 0.1 uA taken off at OUT, the 1:2 output path leaves 2 IB, so +100 mV gives 101 mV out and the 10 mV-peak mean reads about 16% high.
     - high
     - No bias current in the cores and nothing subtracted at OUT. Catch devices hold the off node (row 3).
     - small_input_error at every corner and a mean-error test with a known offset. Not built yet (whole rectifier).
   * - 2
     - Past full clip at +100 mV both cores are off but the OUT sink still draws 0.2 uA, so VOUT sits 2 to 3 mV below VREF and the residual is negative.
     - high
     - The OUT sink is removed. The residual is judged as a magnitude (row 10), so an undershoot fails the row.
     - clip_to_zero and a residual test with an undershooting waveform. Not built yet (clip bench).
   * - 3
     - In the negative half BP falls close to ground and is recharged through about 0.45 V x 80 to 100 fF at the next half, which leaves the 10 MHz mean at 0.59 to 0.85 of its 100 kHz value at ss 125 C.
     - high
     - Replica-biased NMOS catch followers hold BP and BN 100 to 150 mV below turn-on. The engine budgets the swing charge and the clamped leakage.
     - bandwidth at every corner and the engine's bandwidth estimate against the bench. Not built yet.
   * - 4
     - IQ is fixed by IBIAS while RA follows the process from 0.77 to 1.31 of its tt 27 C value. At ss 125 C the 10 mV peak current is about 0.38 uA and 14 nA of feed offset costs about 6%. At ff -40 C the 100 mV peak current of 6.5 uA nearly reaches IQ = 7 uA.
     - high
     - IQ exceeds the peak at the lowest-RA corner by 30%, the feeds match to 12 nA at ss 125 C, and a replica-RA bias is allowed.
     - small_input_error at ss_hot, the engine's offset budget per corner and the stability bench at VREF +/- 100 mV. Not built yet.
   * - 5
     - A standard-VT OTA pair at ss -40 C with VIN at 0.80 V leaves its tail about 0.05 V, in triode, and the negative half loses the loop.
     - high
     - nfet_01v8_lvt input pair in weak inversion, and the regulated form of equation (7) must reach VREF - 150 mV at ss -40 C.
     - range_prediction and the engine's range report per corner. Not built yet.
   * - 6
     - A five-transistor OTA drives M2's gate at 0.75 V while its load diode sits at 0.47 V (ss -40 C). At a gain of about 50 that is 5.6 mV of input offset, which puts the 10 mV-peak mean 16% high.
     - high
     - A symmetrical OTA whose output rests at the VGS of an NMOS replica of M2 keeps the systematic offset under 0.5 mV.
     - small_input_error and a DC offset bench of the follower. Not built yet.
   * - 7
     - The trim range reaches 5.5 to 10% below the nominal code, so an 8% wider M20 is trimmed away and the gain row passes at every corner.
     - high
     - The engine prints the trim room per corner, and matching is raised until the room below nominal is under 5% at one corner at least, without narrowing the range below the Monte Carlo's need. If both can't hold, the fault stays listed as a miss.
     - the mis-sized mirror fault and the engine's trim-room report. Not built yet.
   * - 8
     - MA drawn at 0.8 W raises RA by 25% but moves the bandwidth by only about 12%, so a fault entry on the bandwidth row would report the fault as not caught.
     - medium
     - One fault entry on range_prediction, with MA drawn at 0.7 W or less in the drawn circuit only.
     - the shrunk-resistor fault. Not built yet.
   * - 9
     - Priced from its own time caps, the CI table came to at least 76 CPU minutes, about 46 wall minutes on two cores, not the total it stated.
     - medium
     - The table was repriced, the stuck-bit fault moved to the corner asymmetry row, the trim bench is timed before its step counts are frozen, and 15 minutes of margin are kept.
     - the CI wall time in each closing note.
   * - 10
     - The clip-effect, residual and prediction figures have only a max. Printed as signed errors, a positive peak cut from 100 to 90 mV gives -10% and passes the 2% row, and RA predicted at 20 kOhm but simulated at 28.6 kOhm gives -30% and passes the 15% row.
     - high
     - Those six figures are printed as magnitudes, each the worst over both halves and both input polarities, and every measurement is tested with an error just past its limit in both directions. The cell rows of this release already follow the rule (resistance_mismatch_pct and the three ratio errors are magnitudes).
     - the clip and prediction benches with their measurement tests. Not built yet, listed in the pending list.
