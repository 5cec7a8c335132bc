signoff sim benches/outside_ci.toml mismatchtt --corner tt --at cx_step=50f --samples 3 -j 3 --out build/mismatch/tt
