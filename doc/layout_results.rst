Schematic against the drawn sections
====================================

Every row of ``signoff/bakshift.toml`` that a bench holds, from three runs:

- Schematic: ``signoff sim signoff/bakshift.toml trim irr noise im3 function cmfb_loop bias_startup model --schematic -j 5 --out build/review/schematic`` on commit 6ef015f. Every block is a schematic, sections 2 and 3 with their estimated wire loads.
- Section1 extracted: the clean-clone ``.ci/run`` of commit 6ef015f, the first release, with section1 drawn and extracted (capacitance only) and sections 2 and 3 schematic with their estimated wire loads.
- Sections 1 to 3 extracted: the clean-clone ``.ci/run`` of commit cd9a3d3 (empty HOME, 8 cores, named in the README), with all three sections drawn and extracted (capacitance only). The reference, the trim and the top cell's wiring are schematic in all three runs.

The schematic of section1 carries no wiring, because LVS refuses ideal capacitors, and its C1 arrays are sized for the drawn wiring, so its node 1 sits about 8 % high and the schematic column is not the product. Between the first release and the drawn ladder the capacitors of sections 2 and 3 were set again from the extracted node capacitances (section2 49 floating squares a path instead of 53, section3 6 grounded squares a side instead of 5), so the last column differs from the middle one in its cells as well as in its netlist. The last column is the product.

Rows without mismatch show the layout's own effect. The rows with samples (irr, irr_stretch, trim_reach, f0_mismatch, bw_mismatch) are different draws in the three runs, because each extracted netlist numbers its devices anew, so a sample of one is not the same part as the same sample of another.

Worst figures
-------------

The worst figure of every row and where it was taken, from the characteristics tables of the three runs (``doc/data/characteristics_schematic.rst``, ``characteristics_section1.rst`` and ``characteristics.rst``). Every row is met in all three runs, except trim_reach on the schematic.

.. include:: data/layout_compare.rst

- The trim lands at codes 1, 11 and 30 at ff, tt and ss with all three sections extracted (27 C, 1.8 V, 1 pF), against 1, 10 and 30 with section1 alone and 0, 9 and 28 on the schematic. At tt code 11 lands 0.62 % above 4.092 MHz.
- With all three sections extracted the f0 row spans 3.9994 to 4.1263 MHz, against 4.0072 to 4.2013 MHz with section1 alone. The fast part that rose hot to 4.2013 MHz with section1 alone stays at or under 4.1186 MHz at ff. Both the netlists and the capacitor counts of sections 2 and 3 changed between the two runs, and their shares of this were not separated.
- On the schematic one fast sample stays at code 0 at 4.1959 MHz, 0.04 % over the ceiling of the own row trim_reach, because its node 1 is light. Both extracted runs keep every sample inside the row, 4.0169 to 4.1346 MHz with all three sections extracted.
- Power at typical rose from 1.99 to 2.07 mW because tt trims one code higher.
- The worst common-mode loop is node 2's (56.2 degrees at ff 1.98 V, code 0); with section1 alone it was 54.7 degrees at ff -20 C 1.98 V. At 0.5 pF a side the node 3 loop keeps at least 61.0 degrees (``make review-light-load``, ``doc/review_runs.rst``).

Section poles
-------------

Each section alone, extracted, in its own configuration in the same clean clone (row pole, 3.8874 to 4.2966 MHz, the centre of the node's pole after a trim at 27 C and 1.8 V, held at the corner's supply and temperature):

.. list-table::
   :header-rows: 1

   * - Section
     - tt
     - ss
     - ff
   * - section1 (pole, pole_ratio)
     - 4.1035 MHz, 2.9706
     - 3.9835 MHz, 2.9601
     - 4.1965 MHz, 2.9678
   * - section2
     - 4.0762 MHz
     - 3.9874 MHz
     - 4.1835 MHz
   * - section3
     - 4.0956 MHz
     - 4.0088 MHz
     - 4.1483 MHz

Extracted node capacitances
---------------------------

The node capacitances that the model bench reads by AC admittance on the trimmed filter, with every other node held, in the clean-clone run of commit cd9a3d3 (row model_f0's points: tt 27 C 1.8 V code 11, ss -20 C 1.62 V code 30, ff 85 C 1.98 V code 1). They include the units' gates and outputs, the CMFB sense resistors and capacitors and, at node 3, 1 pF of output load a side; the synthesis value is 6.32 pF for C1 and C3 and 12.64 pF for C2.

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 I, Q (pF)
     - C2 I, Q (pF)
     - C3 I, Q (pF)
     - C2 / 2 C1
     - C3 / C1
   * - tt
     - 6.5844, 6.5848
     - 13.1265, 13.1268
     - 6.5968, 6.5971
     - -0.32 %
     - +0.19 %
   * - ss
     - 7.3619, 7.3622
     - 14.7352, 14.7355
     - 7.3163, 7.3167
     - +0.08 %
     - -0.62 %
   * - ff
     - 5.8608, 5.8611
     - 11.6289, 11.6291
     - 5.9270, 5.9273
     - -0.79 %
     - +1.13 %

The I and Q capacitances of each node agree within 0.01 %. C3/C1 is 1.13 % high at ff because the 1 pF load does not follow the MIM corner (design notes, drawn sections).

Wiring capacitance of the node nets in the same run's extracted netlists, summed over their coupling capacitors (device capacitances not included):

.. list-table::
   :header-rows: 1

   * - Node nets
     - I path p, n (fF)
     - Q path p, n (fF)
     - vcmfb line I, Q (fF)
   * - node 1
     - 991.4, 989.3
     - 992.1, 990.0
     - 356.0, 356.0
   * - node 2
     - 1510.1, 1515.1
     - 1510.7, 1515.7
     - 535.4, 535.4
   * - node 3
     - 903.2, 905.1
     - 903.8, 905.7
     - 309.0, 308.9
