* shared settings, through an include only
.include inner/shared_params.spice
