* ----------------------------------------------------------------------------
* passives_bcs.inc  --  best-case passives over another corner's models
* ----------------------------------------------------------------------------
* Values of the kit's res_bcs and cap_bcs sections (cornerRES.lib,
* cornerCAP.lib). Included after the corner's own .lib lines, so they win.
.param rsh_rhigh = 1020
.param rsh_rppd  = 234.0
.param rsh_rsil  = 6.02
.param cap_carea = {0.9 * 1.5e-15}
.param cap_cpara = 0.9
