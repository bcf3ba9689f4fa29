* trim code by process: code 4 for every process, written by hand until the trim procedure writes this file
.param trim_code = {process_index < 0 ? 4 : (process_index > 0 ? 4 : 4)}
