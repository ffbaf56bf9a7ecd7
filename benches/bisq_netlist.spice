* BISQ netlist above the leaf cells

.include ../spice/bisq_core.spice
.include ../spice/bisq_coil.spice
.include ../spice/bisq_wires.spice
.include ../spice/bisq_leads.spice
.include ../spice/bisq.spice
