.param trim_code=15
