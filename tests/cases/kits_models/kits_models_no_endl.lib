* a section that is never closed
.lib sec
.param case_switch=0
.include kits_models_parameters.spice
