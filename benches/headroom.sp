* headroom: the operating point that design review DR9 names, at VCC 2.35 V and -40 C with the
* slow MOS and the worst-case capacitor and HBT models, run by tools/headroom.py once with the rppd
* and rsil at res_wcs and once at res_bcs (the preamble it writes picks the corner). IF and LO at
* their DC (an operating point), test mode off. Prints, over the macro's 48 if_gm devices, the
* lowest Vce and the highest Vbc; the if_gm tail's Vds; the lowest Vce of the quad's eight devices.
* Budgets (architecture, Budgets, headroom at 2.35 V, -40 C): if_gm Vce >= 0.75 V, Vbc <= +0.2 V,
* tail Vds >= 0.3 V, at both rppd corners.
.param vdd=2.35 dvdd=1.08
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts
* (tools/headroom.py appends the control block, one line a device of build/benches/hbt_probes.json)
.end
