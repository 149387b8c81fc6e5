include = "signoff/arl_core.limits.toml"
