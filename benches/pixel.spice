* ==============================================================================
* pixel.spice: bench pixel on the column line
* ==============================================================================

* The pixel array has its own supply, held at 3.6 V at every corner, so that
* the column reaches 2.4 V at reset with VDDA at 3.0 V. FD resets to 3.56 V,
* which puts the line near 2.40 V at ff_hot and 2.30 V at ss_hot.
.param vpixel = 3.6
.param vfdr   = 3.56

.subckt bench_pixel VPIX FD COL VSS
XMsf    VPIX  FD   pix_s VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMsel   pix_s VPIX COL   VSS sg13_hv_nmos w=4u l=0.45u ng=1
Xfd_cap FD    VSS  cparasitic C=5f
Xline   COL   VSS  cparasitic C=2p
.ends bench_pixel
