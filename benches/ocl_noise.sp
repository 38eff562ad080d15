PATRA input-referred noise with the offset-cancellation loop on
.param ocen=1
.include benches/noise_run.sp
.end
