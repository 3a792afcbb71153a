# References

The notes cite two documents by short title and section number.

| short title | document |
|---|---|
| the thesis | "Wideband Low Noise Amplifier for Highly Sensitive Square Kilometre Array Receivers", PhD thesis, University of Pretoria, 2018 |
| the two-port noise notes | "Two-port Noise Parameters", lecture notes ECE 145B / 218B, notes set 5, UCSB |

Sections of the thesis that the notes use:

- 4.4.10, noise in parallel transistors, with Addendum E (R_sopt for parallel two-ports).
- 4.4.11, the base-emitter capacitor C_BE.
- 4.4.12, extraction of transistor parameters from Y- and Z-parameters (eqs. 4.104 to 4.107).
- 4.5, the input impedance of the inductively degenerated cascode (eqs. 4.113, 4.114 and 4.116).
- 4.6, the bandwidth and input Q of the inductively degenerated cascode.
- 4.7.1, the bandwidth extension technique.
- 5.2.1 to 5.2.3, biasing for least noise measure, sizing, and the emitter and base inductors of the thesis's design.

The two-port noise notes have no section numbers, so we cite their headings: "Calculating Noise Figure", "Minimum Noise Figure" and "Cascaded Noise Figure and Noise Measure".
