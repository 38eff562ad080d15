PATRA input-referred noise, .noise against the photodiode source
.param ocen=0
.include benches/noise_run.sp
.end
