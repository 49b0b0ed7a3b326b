settle on the drawn core: sampled current settling with the other blocks as schematics
* pf_mem comes from the configuration, as drawn and extracted; the blocks around it are included here
.include cells/pf_bias.spice
.include cells/pf_swdrv.spice
.include cells/pf_tg.spice
.include cells/pf_tia.spice
.include benches/lib/settle_body.spice
.end
