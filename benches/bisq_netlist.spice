* BISQ netlist above the leaf cells

.include ../build/xschem/bisq_bias.spice
.include ../build/xschem/bisq_tailbias.spice
.include ../build/xschem/bisq_buffer.spice
.include ../build/xschem/bisq_ctdamp.spice
.include ../spice/bisq_core.spice
.include ../spice/bisq_coil.spice
.include ../spice/bisq_leads.spice
.include ../spice/bisq.spice
