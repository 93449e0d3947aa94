selection_charge and crosstalk_charge, attempt 3: a shorter ramp source
========================================================================

Tried
-----

The circuit of the second attempt with the four-finger replicas, and the ramp source shortened to 0.5/10 um with the ramp capacitor ten times larger (1.2 pF), which made the operating point of the failing quiescent samples converge (revision 2cab8de).

Commands
--------

``signoff sim signoff/nentap.toml quiescent --corner tt -j 8 --out build/me/q50``, ``signoff sim signoff/nentap.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/me/sys5``, ``signoff sim signoff/nentap.toml offset transfer output_bias --corner tt -j 3 --out build/me/mm`` and then ``signoff run signoff/nentap.toml --release``.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - selection_charge, worst of five corners
     - -12.9 fC (ss, 125 C), -12.6 fC at tt
   * - crosstalk_charge, worst of five corners
     - 1.14 fC (ff, 125 C)
   * - quiescent bench, 50 samples at tt
     - every sample solved, worst 108.8 uA
   * - offset, gain_error_mismatch, output_bias_spread at tt
     - 6.38 mV (3 sigma), 0.194 %, 0.0476, all met
   * - sign-off run
     - no operating point at ss, -40 C in the swing, thd (3.0 V) and force_path benches; the system and transfer benches solved only by ngspice's transient fallback

Finding
-------

The charge rows are met with this design, but the sign-off cannot judge rows that held before, because ngspice finds no operating point at ss, -40 C. Shortening the 20 um drivers that open the wide and force gates slowly moved the failure from one bench to another in scratch runs of the failing decks. The cells hold several nodes only through long devices at zero drain voltage, and the follower's nets float while it is off, which leaves the operating point ill-conditioned. The design did not land, and the macro keeps the first version's mux. Holding every idle node through a short device and slowing the edges with resistors rather than long channels is the next step.
