* own parameters ahead of devices no test cell uses
.param case_rf_scale=1.1
.include inner/rf_devices.spice
