# lna_bias

lna_bias is the bias and trim cell of lna_core. It holds Rfix, the base resistor chain of the reference HBT, the 4-bit trim DAC, the vcas divider and the damped decoupling of vb and vcas. `sura net lna.toml` writes its schematic, cells/lna_bias.spice, and lna_core instantiates it once as XBIAS. `sura tile lna.toml` draws it into build/gds/lna_bias.gds and build/lef/lna_bias.lef, and `make lef` copies the LEF to lef/ for a commit. The reference HBT Qref and the base resistor Rb stay in lna_core, beside Q1, so that Qref can share Q1's surroundings when the core is drawn.

## Ports

| Port | Joins in lna_core | Use |
|---|---|---|
| vdd | supply pin | Rfix, the divider, the DAC switches and inverters, the PMOS wells |
| vss | quiet ground pin | the divider, the inverters' NMOS, the substrate ring and ties, the dummy legs |
| gnd_dec | decoupling return pin | bottom plates of the three MIMs |
| t0 to t3 | trim pins | 1.8 V logic, a 1 turns the bit's legs on |
| vb | Qref's collector and Rb | the reference current comes out here |
| bref | Qref's base | the far end of the chain |
| vcas | Q2's base | the divider's tap |

vb, bref and vcas are the nets that cross from lna_bias to the devices that lna_core keeps. The cell's note in cells/lna_bias.spice says the same.

## Circuit

The circuit is the one that doc/net.md describes. Only its partition and the way some devices are written changed:

| Instances | Device | Size | Count |
|---|---|---|---|
| XRFIX | rppd | 0.5 x 18.685 um | 1 |
| XRBR1 to XRBR45 | rppd, Rb each | 0.5 x 9.575 um | k = m Nx / 2 = 45 |
| XRLEGk_i, XRLEGD1, XRLEGD2 | rppd in four segments (b = 3) | 0.5 x 79.98 um a segment | 15 legs and 2 dummies |
| XSWk_i | sg13_hv_pmos | 4 / 0.5 um | 15 |
| XINVPk, XINVNk | sg13_hv_pmos, sg13_hv_nmos | 2 / 0.5 um, 1 / 0.6 um | 4 each |
| XRCT, XRCB | rppd | 0.5 x 9.615 um, 0.5 x 25.29 um | 1 each |
| XRD_VCAS, XRD_VB | rsil | 10 x 16.175 um, 10 x 23.475 um | 1 each |
| XCD_VCAS_1, XCD_VCAS_2, XCD_VB | cap_cmim | 57.675 um square, 5 pF | 3 |

- Each unit of a DAC leg is its own switch and its own resistor, so the layout draws 1, 2, 4 and 8 devices where the netlist had m = 1, 2, 4 and 8. The units of one bit share the node legk.
- A unit leg of 163.7 kohm is 322.1 um of rppd. It is drawn by the PCell in four segments with three bends. The kit's model takes leff = (b + 1) l + (2 weff / 1.85 + ps) b, so l = 79.98 um with b = 3 gives the straight leg's leff to 1 nm. signoff's LVS reads both sides as 323.46 um of drawn centre line.
- The vcas decoupling of 10 pF, an 81.57 um square, is over MIM.g's 5625 um^2 for one MIM device. It is drawn as two 5 pF MIMs in parallel behind the one damping rsil.
- Two dummy legs, all terminals on vss, close the ends of the leg array.

We ran the dc and dac benches at the seven corners with `sura deck BENCH --corner C --run-dir D` before the split (2ef3855) and after it (b9c4512). The largest difference of any figure was 2.3e-7 LSB in dac_dnl_max_lsb at hot_fast (0.03004251 against 0.03004228), a relative 7.7e-6. The sp and stab figures moved by 0.0007 dB at most (s11_max_db at slow and at fast), from the split MIM. In the 30 mismatch samples of the signoff run at 960ba14 every unit now draws its own mismatch, so the sample figures moved a little: the worst NF went from 1.015 to 1.014 dB, S11 from -15.01 to -15.03 dB, S21 from 17.14 to 17.16 dB and idd from 7.27 to 7.28 mA. The DAC's DNL in the samples stayed at 0.022 to 0.042 LSB.

## Floorplan

![lna_bias](lna_bias.png)

The picture is drawn from build/gds/lna_bias.gds by studies/layout_picture.py. The floorplan is data, in lna.toml [layout.bias]. Each row lists its devices by instance name from left to right, and the rows stack from the bottom up. `sura tile` fails when a device of the netlist is placed by no row, is placed twice, or when a row names a device that the netlist does not have. A numbered series such as XRBR* covers every index in order, so the chain follows m and Nx without an edit.

- The bottom row holds Rfix, the divider and the 45 chain units, then the 15 switches, the four inverter PMOS and their NMOS. Every second device of this row is mirrored in y, which brings the facing ends of neighbouring chain units level, and the chain is joined on Metal1 there as a serpentine. An ntap1 sits every five PMOS (LU.a) and a ptap1 at each end of the NMOS.
- The top row holds the leg array with its dummies, then the two damping rsil and the three MIMs.
- Wiring runs in channels below, between and above the rows. Each terminal drops on Metal2 to a Metal3 track of its net. Where a branch coming down and one going up would meet, the net coming down gets the higher track, and a pair of nets that would cross either way is an error. A net found in more than one channel, and every port, has a Metal4 spine at the left edge, and each port is a pin on its spine at the top edge.
- A substrate ring of Activ, pSD, Cont and Metal1, 1 um wide, closes round the cell and is tied to the vss spine. The PMOS and their ntap1 share one NWell with its nBuLay. Thick oxide covers each run of MOS between ties.
- `sura tile` checks the drawn wiring before it writes the GDS: no metal of two nets, and no two cuts of one layer, closer than the layer's spacing rule. It then reads the GDS back and finds every placement exactly once, with no two device outlines overlapping.

## Matching

- The 15 unit legs of the DAC lie in one array, in the order D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D, with D a dummy. The units of every bit are symmetric about the centre of the array, so each bit's centroid is the array's centre and a linear gradient cancels in every bit.
- The 45 units of the chain lie in one row at one pitch.
- Every rppd runs vertically, and the legs and dummies are one PCell drawing.

## Size and sign-off

The cell is 284.52 x 137.17 um, 39,196 um^2 (lna_bias.area_um2 in the signoff run at ed27170). The three MIMs take 9,980 um^2 of it. The rows are one-dimensional, so the short bottom row leaves the space under the MIMs empty. That alone puts the bias cell near the 40,000 um^2 stretch row of the whole core.

In the signoff run at ed27170:

| Check | Result |
|---|---|
| drc | no violation on the kit's deck (density rules run only on a finished tile) |
| lvs | 93 devices and 10 ports match, ports in the configured order |
| pex | 1456 fF of wiring |
| lef | 10 pins, size 284.525 by 137.165 um, no metal outside a PIN or OBS |
| rebuilt | lef/lna_bias.lef equals the built one |
| faults | dac_leg_left_out, one unit leg of bit 3 left out of the layout, is caught by lvs:lna_bias (the eight legs of bit 3 merge to W = 3.5 um against 4 um) |

With m = 8 in a copy of the record at fa694ad (its [net] derived again by `sura net`), `sura tile` drew a chain of 40 units, 88 devices in 284.52 x 141.59 um, and `signoff run --only drc,lvs` passed both for lna_bias (no violation, 88 devices and 10 ports match). That run was made once, outside CI.

## Times

On the 8-core machine `sura tile lna.toml` drew the 13 leaves of lna_bias in 11 to 13 s, with four klayout runs at a time, and placed and wired the cell in 0.02 s. In the signoff run at ed27170 the drc, lvs and pex groups of the whole library took 7, 2 and 3 s.
