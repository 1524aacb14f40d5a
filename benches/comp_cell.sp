* comp_cell: the drawn comparator cell's offset with its divider (one mismatch sample per run)
* pump5v_cmp with VREF = {vref} through 10 kOhm (ideal source, then 10k), VFB from the real divider
* (pump5v_div) whose VOUT ramps slowly through the trip point VREF/k and back, VFB from
* VREF - 14 mV to VREF + 14 mV and down again at 1.2 mV of VFB a period (more than 4.5 sigma of
* a 2.5 mV offset each side; the cell alone trips at -0.3 mV at tt), CKC at 50 MHz through a kit
* inverter pair (the clock driver's last stages: CK1-like source through 1 kOhm, inv_1, inv_2),
* 100 ps source edges. The comparator's own configuration (signoff/pump5v_cmp.toml) runs it as its
* bench comp; the loop's runs benches/comp.sp, with the over-voltage stop beside the comparator.
.include $ROOT/benches/comp_body.inc
Xdiv  vout vfb 0 pump5v_div
Xcmp  ckc vfb vref skip vdd 0 pump5v_cmp
.end
