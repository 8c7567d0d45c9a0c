* parameters_res_nom.spice  resistor corner for the hand check tests
.param sw_rdp = {394.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.0375,1)
