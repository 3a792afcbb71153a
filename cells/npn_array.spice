* npn_array: m = 28 npn13G2 units of Nx = 10 in parallel (lna.toml [size], from
* `sura size`), and the 14 dummies of the tiled layout (7 rows, one dummy at each
* row end) as LVS sees them: every terminal of a dummy on gnd. The substrate (bn)
* of every device is gnd. Written apart from the layout; `sura net` will write it
* from lna.toml.
.subckt npn_array c b e gnd
XQ1 c b e gnd npn13G2 Nx=10
XQ2 c b e gnd npn13G2 Nx=10
XQ3 c b e gnd npn13G2 Nx=10
XQ4 c b e gnd npn13G2 Nx=10
XQ5 c b e gnd npn13G2 Nx=10
XQ6 c b e gnd npn13G2 Nx=10
XQ7 c b e gnd npn13G2 Nx=10
XQ8 c b e gnd npn13G2 Nx=10
XQ9 c b e gnd npn13G2 Nx=10
XQ10 c b e gnd npn13G2 Nx=10
XQ11 c b e gnd npn13G2 Nx=10
XQ12 c b e gnd npn13G2 Nx=10
XQ13 c b e gnd npn13G2 Nx=10
XQ14 c b e gnd npn13G2 Nx=10
XQ15 c b e gnd npn13G2 Nx=10
XQ16 c b e gnd npn13G2 Nx=10
XQ17 c b e gnd npn13G2 Nx=10
XQ18 c b e gnd npn13G2 Nx=10
XQ19 c b e gnd npn13G2 Nx=10
XQ20 c b e gnd npn13G2 Nx=10
XQ21 c b e gnd npn13G2 Nx=10
XQ22 c b e gnd npn13G2 Nx=10
XQ23 c b e gnd npn13G2 Nx=10
XQ24 c b e gnd npn13G2 Nx=10
XQ25 c b e gnd npn13G2 Nx=10
XQ26 c b e gnd npn13G2 Nx=10
XQ27 c b e gnd npn13G2 Nx=10
XQ28 c b e gnd npn13G2 Nx=10
XD1 gnd gnd gnd gnd npn13G2 Nx=10
XD2 gnd gnd gnd gnd npn13G2 Nx=10
XD3 gnd gnd gnd gnd npn13G2 Nx=10
XD4 gnd gnd gnd gnd npn13G2 Nx=10
XD5 gnd gnd gnd gnd npn13G2 Nx=10
XD6 gnd gnd gnd gnd npn13G2 Nx=10
XD7 gnd gnd gnd gnd npn13G2 Nx=10
XD8 gnd gnd gnd gnd npn13G2 Nx=10
XD9 gnd gnd gnd gnd npn13G2 Nx=10
XD10 gnd gnd gnd gnd npn13G2 Nx=10
XD11 gnd gnd gnd gnd npn13G2 Nx=10
XD12 gnd gnd gnd gnd npn13G2 Nx=10
XD13 gnd gnd gnd gnd npn13G2 Nx=10
XD14 gnd gnd gnd gnd npn13G2 Nx=10
.ends npn_array
