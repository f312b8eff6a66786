.param ftone=2.6meg
