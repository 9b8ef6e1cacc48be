# Results table test: one table of each kind over the run in tests/cases/results/run

[corners_case]
config = "tests/cases/results/config.toml"
bench = "probe"
kind = "corners"
columns = [
    ["Gain (dB)", "gain_db"],
    ["Least swing (dB)", "least swing_db"],
    ["Greatest swing (dB)", "greatest swing_db"],
]

[samples_case]
config = "tests/cases/results/config.toml"
bench = "probe"
kind = "samples"
corner = "slow"
samples = 4
figures = [
    ["Gain (dB)", "gain_db"],
    ["Least swing (dB)", "least swing_db"],
]

[bare_samples_case]
config = "tests/cases/results/config.toml"
bench = "probe"
kind = "samples"
corner = "slow"
samples = 4
nominal = false
figures = [
    ["Gain (dB)", "gain_db"],
]
