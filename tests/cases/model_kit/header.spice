* nokit corner header for the model's tests
.param MC_MM_SWITCH=0
.param mismatch_factor=2
.include /opt/nokit/models_global.spice
.include /opt/nokit/models_fet.spice
.include /opt/nokit/models_resistors.spice
