* npn13G2 array: one instance with m=30 against one cell
.lib cornerHBT.lib hbt_typ
vce c 0 1.2
vbe b 0 0.88
xone c b 0 0 npn13G2 Nx=1
xarray c b 0 0 npn13G2 Nx=1 m=30
.control
set num_threads=1
op
print @q.xone.qnpn13g2[ic]
print @q.xarray.qnpn13g2[ic]
.endc
.end
