Crossings
=========

The corners hold process, supply and temperature together in the usual pairs.
Before the corners count as closed, each block's shortest bench is run once at
the crossings that the specification's ranges allow:

- slow and cold: ss, 1.62 V, -40 C, which is the ss_cold corner itself;
- fast and hot at low supply: ff, 1.62 V, 85 C (the ff_hot corner with
  ``--at vdd=1.62``);
- passives against transistors: the design has no kit resistor or capacitor,
  so there is nothing to cross. This crossing is listed and not run.

``make crossings`` runs the leak, read, snm, rnm and wake benches at the first
two crossings without mismatch samples and leaves their logs in
build/crossings/. The write driver is exercised only by the macro bench, so its
shortest bench is the macro bench's first 600 ns (the refine deck, which writes
and reads every word), run by hand with ``signoff sim ... refine``. Every run
below simulates the extracted core, with the column blocks and the controller
as schematics, from the tree as committed with this file. They were run once,
outside CI.

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - ss, 1.62 V, -40 C
     - ff, 1.62 V, 85 C
   * - leak (core, precharge)
     - no figure: the footer-off solve's ground current moves by 173 % between
       gmin 1e-18 and 1e-17 (sleep ratio at ss, 85 C: 0.579)
     - sleep ratio 0.088, V_SL 463 mV, 2.28 pA a bit asleep
   * - read (core, columns, kit drivers)
     - SAE to SO 0.278 ns, 0 errors
     - 0.198 ns, 0 errors
   * - snm (core at DC, one cell's halves)
     - no figure: the low-gmin solve leaves every cell metastable
     - hold margin 473 mV at V_SL 463 mV (no mismatch)
   * - rnm (one cell's halves)
     - read margin 339 mV (no mismatch)
     - 256 mV
   * - wake (core, columns, FOOT_EN gate and buffer)
     - no figure: the DC sleep state does not converge
     - wake 0.53 ns from SLEEP, first read 0 errors, V_SL 463 mV
   * - refine, the macro's first 600 ns (every block and the controller)
     - every word of the checkerboard written, and the 9 reads within
       600 ns right (962 s CPU)
     - the same, 9 reads right (1,060 s CPU)

Two benches fail at the slow and cold crossing, and both failures are the cold
DC solve that stands in signoff/pending for hold_snm and the wake rows: at
-40 C the array carries about 10 fA, below what the solver pins down. The
leak bench's own rows are at 85 C (sleep_ratio, sleep_ratio_hot) and at ff_hot
(leak_per_bit), so its miss at -40 C touches no row today. It will matter for
the real-number model, whose agreement with the transistors is held at every
corner. No block stopped working at a crossing. The refine runs' reads were
counted against the checkerboard with the Q sampling of scripts/compare_edges.py
(a Q bit between 20 % and 80 % of VDD counts wrong).
