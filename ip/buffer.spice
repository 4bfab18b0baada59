* Low-voltage three-stage buffer: bias, three gain stages and the RcCc network

.include bias.spice
.include rb_string.spice
.include composite_units.spice
.include input_stage.spice
.include mirror_stage.spice
.include output_stage.spice
.include compensation.spice

.subckt buffer VDD VSS INP INN OUT TRIM1 TRIM0

xbias VDD VSS VBP VBN bias
xin VDD VSS INP INN VBP N1 input_stage
xmid VDD VSS N1 N2 VBN mirror_stage
xout VDD VSS N2 VBP OUT output_stage
xcomp VDD VSS N1 OUT TRIM1 TRIM0 compensation

* ESTIMATED WIRE LOADS
* Removed once the layout is extracted. Each is a guess of routing to the
* substrate from the planned floorplan, at 0.1 fF/um of Metal1-2.
cw_n1 N1 VSS 50f      ; 500 um: pair drain, mirror, stage-2 gate, Cc plate
cw_n2 N2 VSS 30f      ; 300 um: mirror output, diode, output gate
cw_out OUT VSS 60f    ; 600 um: output devices, Rc string, pin
cw_vbp VBP VSS 80f    ; 800 um: bias line to tail and output load
cw_vbn VBN VSS 40f    ; 400 um: bias line to the stage-2 sink

.ends buffer
