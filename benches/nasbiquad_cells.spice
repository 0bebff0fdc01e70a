* ============================================================================
* nasbiquad_cells.spice  the core and its leaf cells for benches
* ============================================================================
.include $ROOT/spice/nasbiquad_core.spice
.include $ROOT/spice/nasbiquad_ota.spice
.include $ROOT/spice/nasbiquad_dac.spice
.include $ROOT/spice/nasbiquad_integrator.spice
.include $ROOT/spice/nasbiquad_ladder.spice
.include $ROOT/spice/nasbiquad_comparator.spice
