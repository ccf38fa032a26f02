# ----------------------------------------------------------------------------
# unknown_cell.toml  Ring description naming a cell of no kit
# ----------------------------------------------------------------------------

ring            = "ring_su_inv_1"
cell            = "su_inv_1"
divider         = 8
wires           = "estimate: 0.67 fF on every net, the mean of the 23 chain nets of the routed su_block (0.33 to 1.53 fF) from OpenROAD extract_parasitics with the sky130hs rcx_patterns.rules; the die flow replaces it with routed values"
buffer_wire_ff  = 0.67
divider_wire_ff = 0.67

# loop from the enable stage round to its D input, each with the wire on its output
stages = [
    {cell = "su_dlrtp_1", wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "nokit_inv_1", wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
    {cell = "su_inv_1",   wire_ff = 0.67},
]
