* legacy discrete models, which only include other files
.param legacy_switch=1
.include kits_models_devices_again.spice
