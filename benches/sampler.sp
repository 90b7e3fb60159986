Sampler decisions through zero reading at the whole-circuit step

.control
set max_step = 10n
.endc

.include sampler_body.sp
.end
