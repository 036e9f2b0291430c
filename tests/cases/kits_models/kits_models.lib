* a model library in the layout of the sky130 combined library, with one corner section
.lib other
.param other_corner=1
.include kits_models_devices_again.spice
.endl other

.lib sec
.param case_switch=0
.param case_width = 1.5
* a comment between the continuations
+ case_length = 0.15

+ case_ratio = 2
.option scale=1.0u

* parameters, models and the legacy files that only include others
.include kits_models_parameters.spice
.include kits_models_devices.spice
.include kits_models_legacy.spice
.endl sec

.lib twice
.include kits_models_devices.spice
.include kits_models_devices_again.spice
.endl twice

.lib calls
.param calls_switch=1
.lib kits_models.lib other
.endl calls
