.param ftone=2.85meg
