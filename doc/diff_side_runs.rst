Differential side runs
======================

Each case below runs the sp bench of the differential amplifier (benches/diff/sp.sp, schematic core with the drawn gate and load coils) at one corner with one part changed. A coil held at its tt model keeps its typical sheet resistance and 27 C resistance at the corner's temperature. M2 and M3 at the single-ended size have twice the fingers of the design (192 and 576 a half) at the same current. The change is Sdd21's least in band against the design at the same corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Sdd21 2.1 GHz (dB)
     - Sdd21 2.4 GHz (dB)
     - Sdd21 2.7 GHz (dB)
     - least in band (dB)
     - change (dB)
     - step (dB)
   * - as designed, tt
     - tt
     - 13.40
     - 14.68
     - 14.09
     - 13.40
     - +0.00
     - 12.00
   * - as designed
     - slow_hot
     - 12.78
     - 13.49
     - 12.58
     - 12.57
     - +0.00
     - 11.84
   * - gate coils at their tt model
     - slow_hot
     - 13.00
     - 13.71
     - 12.76
     - 12.76
     - +0.19
     - 11.85
   * - load coils at their tt model
     - slow_hot
     - 13.10
     - 13.87
     - 12.93
     - 12.93
     - +0.36
     - 11.86
   * - both coils at their tt model
     - slow_hot
     - 13.32
     - 14.09
     - 13.12
     - 13.12
     - +0.54
     - 11.87
   * - m2 and m3 at the single-ended size
     - slow_hot
     - 13.35
     - 13.77
     - 12.51
     - 12.51
     - -0.06
     - 11.98
   * - m2 and m3 at the single-ended size, tt
     - tt
     - 14.03
     - 15.03
     - 14.03
     - 14.03
     - +0.63
     - 12.13

Made by ``make diff-side-runs`` (scripts/diff_side_runs.py) at commit 68bc481.
