.param ftone=2.72meg
