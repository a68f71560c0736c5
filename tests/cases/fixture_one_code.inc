* TRIM CODES
.param trim64_code = 17
