Schematic against extracted section1
====================================

Every row of ``signoff/bakshift.toml`` was run twice on the cells of commit 2c31afa, once with the schematic of section1 and once with section1 drawn and extracted (capacitance only). The other blocks are schematic with their estimated wire loads in both runs. The figures are copied from ``spec/table.md`` of these two runs:

- schematic: ``signoff sim signoff/bakshift.toml trim irr noise im3 function cmfb_loop bias_startup --schematic -j 4 --out build/runs/schematic``
- extracted: the same command without ``--schematic``, into ``build/runs/extracted``

The schematic of section1 carries no wiring, because LVS refuses ideal capacitors, and its C1 arrays are sized for the drawn wiring. Its node 1 therefore sits about 8 % high in the schematic run, and the schematic column is not the product. The extracted column is.

Rows without mismatch show the layout's own effect. The rows with samples (irr, irr_stretch, trim_reach, f0_mismatch, bw_mismatch) are different draws in the two runs, because the extracted netlist numbers its devices anew, so a sample of one is not the same part as the same sample of the other.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - Row
     - Limit
     - Schematic, worst and where
     - Extracted, worst and where
     - Extracted result
   * - f0
     - 3.8874 to 4.2966 MHz
     - 3.9385 MHz, ss 85 C 1.62 V (3.9488 MHz at ff -20 C 1.62 V)
     - 3.8866 MHz, ff -20 C 1.62 V
     - missed, pending
   * - bw
     - at least 2.2 MHz
     - 2.3076 MHz, ss 85 C 1.62 V
     - 2.2992 MHz, ss 85 C 1.62 V
     - met
   * - f0_untrimmed
     - reported
     - 3.2502 to 5.3326 MHz
     - 3.2091 to 5.2483 MHz
     - reported
   * - irr, irr_stretch (different draws)
     - at least 30 dB (35 dB)
     - 43.421 dB, ss sample 11
     - 44.033 dB, ss sample 1
     - met
   * - noise
     - at most 200 uVrms
     - 102.28 uVrms, ff 85 C
     - 102.18 uVrms, ff 85 C
     - met
   * - im3
     - at most -35 dBc
     - -51.621 dBc, ff 1.62 V
     - -51.045 dBc, ff 1.62 V
     - met
   * - power
     - at most 3 mW
     - 1.9601 mW, tt
     - 1.9601 mW, tt
     - met
   * - function_tt
     - at least 30 dB
     - 47.431 dB, tt
     - 47.730 dB, tt
     - met
   * - function
     - at least 30 dB
     - 47.263 dB, ff
     - 47.576 dB, ff
     - met
   * - cmfb_pm
     - at least 45 deg
     - 70.694 deg, ff -20 C 1.98 V
     - 67.374 deg, ff -20 C 1.98 V
     - met
   * - bias_startup
     - at most 20 us
     - 2.1575 us, ss -20 C 1.62 V
     - 2.1805 us, ss -20 C 1.62 V
     - met
   * - model_f0
     - at most 1.5 %
     - not measured
     - not measured
     - pending, no model yet
   * - im3_cold
     - at most -35 dBc
     - -43.040 dBc, ff -20 C 1.62 V
     - -42.263 dBc, ff -20 C 1.62 V
     - met
   * - trim_reach (different draws)
     - 3.9897 to 4.1943 MHz
     - 4.0216 MHz, ff sample 4
     - 4.0100 MHz, ss sample 2
     - met
   * - f0_mismatch (different draws)
     - 3.8874 to 4.2966 MHz
     - 3.8618 MHz, ff 1.5 pF -20 C 1.62 V sample 9
     - 3.8516 MHz, ff 1.5 pF -20 C 1.62 V sample 11
     - missed, pending
   * - bw_mismatch (different draws)
     - at least 2.2 MHz
     - 2.2643 MHz, ff 1.5 pF -20 C 1.62 V sample 9
     - 2.2494 MHz, ss 1.5 pF 85 C 1.62 V sample 11
     - met
   * - cmfb_gain
     - at least 20 dB
     - 11.779 dB, ff 85 C 1.62 V
     - 11.779 dB, ff 85 C 1.62 V
     - missed, pending
   * - startup_assist_off
     - at most 10 nA
     - 0.0031 nA, ff 85 C 1.98 V
     - 0.0031 nA, ff 85 C 1.98 V
     - met
   * - f0_load
     - 3.8874 to 4.2966 MHz
     - 3.9125 MHz, ff 1.5 pF -20 C 1.62 V
     - 3.9144 MHz, ff 0.5 pF -20 C 1.62 V
     - met
   * - bw_load
     - at least 2.2 MHz
     - 2.2897 MHz, ss 1.5 pF 85 C 1.62 V
     - 2.2985 MHz, ss 1.5 pF 85 C 1.62 V
     - met

What the layout moves:

- f0 at the held code. The ff part lands at code 3 in both runs, where the step is 4 %. With the extracted section1 it lands 1.4 % low at 27 C and 1.8 V, and the drift of -3.6 % at -20 C and 1.62 V takes it 0.02 % under the limit. The drawn wiring of node 1 does not follow the MIM corner, so at ff (low capacitors) it weighs about 1 % more in node 1 than at tt. The row is listed in the pending file with both figures. It was met on the schematic before the layout (3.9045 MHz) only by the landing of that part.
- Rejection without mismatch (function rows) rises by 0.3 dB, because the extracted node 1 is tuned to within 1 % of nodes 2 and 3, where the schematic's is 8 % high. The layout's own I/Q asymmetry is below 1 fF on the node 1 nets and adds no visible image.
- The common-mode loops of node 1 lose 9 degrees of margin at ff -20 C 1.98 V code 0 (76.6 to 67.4 degrees, in both paths alike), from the 340 fF of drawn vcmfb line, and become the worst loops of the filter. Noise, IM3, power and start-up move by less than 1.5 %.
