include = ["signoff/strand_pi.toml", signoff/strand_pi_release.limits.toml]
