* model bins for the bin reader tests, laid out as the kit's combined models are
* nfet: 0.15 to 0.25 um in two abutting bins at any width, 0.25 to 0.5 um only from 1 um wide,
* nothing from 0.5 to 1 um, and 1 to 2 um again

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8  d g s b case_nfet l = {l} w = {w}

.model case_nfet.1 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7
+ wmax = 1E-5 version = 4.5
+ toxe = 4.148E-9 cgso = {2.449068E-10/sw_func_tox_lv_ratio}
.model case_nfet.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-5 version = 4.5
.model case_nfet.3 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 1E-5 version = 4.5
* a comment between cards
.model case_nfet.4 nmos
+ level = 54 lmin=1E-6 lmax=2E-6 wmin=4.2E-7
+ wmax=1E-5 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
Msky130_fd_pr__pfet_01v8_hvt  d g s b case_pfet l = {l} w = {w}
.model case_pfet.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__pfet_01v8_hvt

.subckt  sky130_fd_pr__res_case  1 2
.model case_resistor r
+ rsh = 48.2
.ends sky130_fd_pr__res_case
