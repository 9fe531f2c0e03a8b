Schematic against extracted section1
====================================

Every row of ``signoff/bakshift.toml`` that a bench holds was run on the same cells twice, once with the schematic of section1 and once with section1 drawn and extracted (capacitance only). The other blocks are schematic with their estimated wire loads in both runs.

- schematic: ``signoff sim signoff/bakshift.toml trim irr noise im3 function cmfb_loop bias_startup model --schematic -j 5 --out build/review/schematic`` on commit a6402e9
- extracted: the clean-clone ``.ci/run`` named in the README, whose table also stands in the datasheet

The schematic of section1 carries no wiring, because LVS refuses ideal capacitors, and its C1 arrays are sized for the drawn wiring. Its node 1 therefore sits about 8 % high in the schematic run, and the schematic column is not the product. The extracted column is.

Rows without mismatch show the layout's own effect. The rows with samples (irr, irr_stretch, trim_reach, f0_mismatch, bw_mismatch) are different draws in the two runs, because the extracted netlist numbers its devices anew, so a sample of one is not the same part as the same sample of the other.

Schematic section1
------------------

.. include:: data/characteristics_schematic.rst

Extracted section1
------------------

.. include:: data/characteristics.rst

- The schematic's high node 1 shows in f0: its trimmed f0 spans 4.033 to 4.177 MHz against 4.004 to 4.137 MHz extracted, because the trim lands a code lower on the schematic.
- The common-mode loop gain misses in both runs at the same point (15.9 dB at ff 85 C 1.62 V, code 31). Its worst loop is node 3, which is schematic in both, and node 1 is within 0.3 dB of it on the schematic.
- Every other row is met in both runs.
