================================================================================
forquad crossing runs
================================================================================

1. Crossings
================================================================================

The four sign-off corners pair slow devices with slow passives and low
supply, and fast devices with fast passives and high supply. The block
benches were also run once at the crossings that the specification's ranges
allow, which the table below defines. They are corners of
``benches/blocks/crossings.toml``. Each is a process corner of the MOS
devices, the HBT and passive corners, a supply and a temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - rppd, rsil
     - cap_cmim
     - VCC (V)
     - Temperature (C)
   * - ss_cold_typpass
     - ss
     - wcs
     - typical
     - typical
     - 2.375
     - -40
   * - ss_cold_highv
     - ss
     - wcs
     - wcs
     - wcs
     - 2.625
     - -40
   * - ff_hot_lowv
     - ff
     - bcs
     - bcs
     - bcs
     - 2.375
     - 85
   * - ff_hot_highv
     - ff
     - bcs
     - bcs
     - bcs
     - 2.625
     - 85
   * - tt_passwcs
     - tt
     - typical
     - wcs
     - wcs
     - 2.5
     - 27
   * - ff_passwcs
     - ff
     - bcs
     - wcs
     - wcs
     - 2.5
     - 27
   * - ss_passbcs
     - ss
     - wcs
     - bcs
     - bcs
     - 2.5
     - 27
   * - tt_hot_capwcs
     - tt
     - typical
     - typical
     - wcs
     - 2.5
     - 85

2. Results
================================================================================

The tables of this section are written by ``scripts/crossings.py`` from the
run folder of::

    signoff sim -j 2 benches/blocks/crossings.toml BENCH --corner CROSSINGS --samples 0

for the benches vga_ac, fq_s2d_swing, fq_balun_cm and bias_ratio on the
schematics of the tree of 2026-12-21 (``make crossings`` runs all four and
writes the tables). A bound in a heading is the design target of that
figure: the specification's input resistance range for the quadrature
generator's load, the kit's Vce limit, 20 dB of common-mode rejection, the
3 % monitor limit for the copy error, and the 0.42 V that the PMOS arrays
and the swap switch need under VCC. Figures without a bound are printed for
the record. Every run passed the kit's limit check (warn=1).

.. include:: crossings_tables.rst

3. Findings
================================================================================

Every block works at every crossing. One target is missed: at fast process
and 85 C the least VCC - B1 of the VGA control core is 0.415 V (2.375 V) and
0.417 V (2.625 V), 3 to 5 mV under the 0.42 V that the arrays and the swap
switch need. The cause is the lower Vbe of the fast, hot core diodes with
the B2 reference fixed below VCC. The array current error that it brings is
not yet measured at the macro level, so the case stays open in the pending
list (``crossings``).

4. Not run yet
================================================================================

The macro cases of the crossings are not run yet and stay on the pending
list: ps_p1db at fast, hot and high supply (a diagnostic copy of it, which
prints each quad and pair Vce, was run there and is reported in the forquad
design review, Section 4, L5), ps_ac with capacitors wcs and HBT typical when
hot (the case of finding R5), and ps_ac with DC on RFIN (finding R1). The
quadrature generator bench (``fq_qgen_sparam``) has no supply, which the
crossing configuration cannot run, and was not run at the crossings.
