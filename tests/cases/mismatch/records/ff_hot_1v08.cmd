signoff sim benches/outside_ci.toml mismatchff --corner ff_hot --at vdd=1.08 --at cx_step=50f --samples 3 -j 3 --out build/mismatch/ff_hot_1v08
