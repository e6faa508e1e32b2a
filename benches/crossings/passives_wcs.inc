* ----------------------------------------------------------------------------
* passives_wcs.inc  --  worst-case passives over another corner's models
* ----------------------------------------------------------------------------
* Values of the kit's res_wcs and cap_wcs sections (cornerRES.lib,
* cornerCAP.lib). Included after the corner's own .lib lines, so they win.
.param rsh_rhigh = 1700
.param rsh_rppd  = 286.0
.param rsh_rsil  = 7.98
.param cap_carea = {1.1 * 1.5e-15}
.param cap_cpara = 1.1
