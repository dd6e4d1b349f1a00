# pair sign-off: it names a layout that is never drawn, so signoff run fails
include = "signoff/pair.limits.toml"

[[cell]]
name = "pair"
layout = "pair/pair.gds"
schematic = "pair/pair.spice"

[[bench]]
name = "delay"
deck = "benches/delay.sp"
post = "python3 benches/delay_post.py"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"
