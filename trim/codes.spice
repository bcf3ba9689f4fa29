* trim code by process: code 4 for every process, written by hand until the trim procedure writes this file
* a sweep sets trim_override with --at, whose later definition takes precedence
.param trim_override = -1
.param trim_code = {trim_override >= 0 ? trim_override : (process_index < 0 ? 4 : (process_index > 0 ? 4 : 4))}
