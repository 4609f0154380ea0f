* lusmac_bias, lusmac_integrator and lusmac_shifter schematics (a stand-in)
