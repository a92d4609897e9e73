# unknown_process.toml    a process the kit has no section for

[[corner]]
name    = "typ"
process = "nokit"
vdd     = 1.2
temp    = 25
