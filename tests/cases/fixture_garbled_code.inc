* TRIM CODES
.param trim64_code = 17
.param trim8_code = fifteen
