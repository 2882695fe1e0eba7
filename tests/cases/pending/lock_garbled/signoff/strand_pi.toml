include = signoff/strand_pi.limits.toml
