chop_clock under d_cosim: PHASE after PD release
.param vdd=1.8
.include $ROOT/benches/chop/chop_clock_cosim.inc
.include $ROOT/benches/chop/logic/phase_fixture.inc
.end
