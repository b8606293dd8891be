# -- __init__.py        delta-tune production cutoff trim ----------------
