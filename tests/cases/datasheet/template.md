# test sheet

@record

@characteristics

@leakage
