# RF-length fault patch out of date

The feedback capacitor across RF added lines next to RF in the input stage's schematic, and the
planted RF-length fault's patch no longer applied there. In the clean-clone CI run of 3118386 both
RF-length faults stopped at `patch` with exit 1, which signoff counts as an error, not a catch, and
the run ended SIGNOFF FAIL. The patch was made again against the present files, and in a scratch
copy the patched chain reads 10.19 GHz at ss_hot for the bandwidth and the model's own bandwidth,
under 15 GHz. A fault patch must be remade whenever its context in a cell or layout script changes.
