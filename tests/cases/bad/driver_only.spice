* bad_driver_only: the driver is the only port
.subckt bad_driver_only__nom drv_GCLK
R1 drv_GCLK n1 9.3
C1 n1 0 0.85f
.ends bad_driver_only__nom
