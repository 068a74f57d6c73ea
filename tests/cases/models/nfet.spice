* binned n-channel model
.model Case_Nfet.1 nmos level=1 vto={0.45+case_vth_shift} lmin=0.15e-6 lmax=1e-6
.model Case_Nfet.2 nmos level=1 vto={0.42+case_vth_shift} lmin=1e-6 lmax=10e-6
