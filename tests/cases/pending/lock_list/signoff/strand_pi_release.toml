include = ["signoff/strand_pi.toml", "signoff/strand_pi_release.limits.toml"]  # CI rows, then the release's

[spice]
include = ["models.spice"]
