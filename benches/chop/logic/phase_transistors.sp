chop_clock on transistors from the kit's SPICE view of its cells: PHASE after PD release
.include $ROOT/build/corner/tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/chop/chop_clock.spice
.include $ROOT/benches/chop/logic/phase_fixture.inc
.end
