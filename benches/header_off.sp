* header_off: the header block alone (cells/header.spice; its extraction under signoff/header.toml),
* off with the gated rail collapsed, as in sleep: hdr_off at vdd (header off, the VDDP discharge
* on), VDDP held at 0 V by a source. The current from the vdd pin is the header's off-current:
* the channel's and the n-well's (junction and GIDL) into its drains on vddp. The discharge's drain
* and source are both at 0 V and the decap's gate at 0 V, so neither draws; hdr_off is on its own
* source, whose current is not counted. One operating point: nothing in the block stores a state.
* Figure: ihdr_off_pa (vdd pin current, pA).
.include ../cells/header.spice
.param vdd=1.8
vdd vdd 0 {vdd}
voff hdr_off 0 {vdd}
vp vddp 0 0
xdut vdd vddp hdr_off 0 header
.control
op
let ihdr_off_pa = -i(vdd) * 1e12
print ihdr_off_pa
.endc
.end
