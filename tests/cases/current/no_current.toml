# a test case: the table has no [current] section
[environment]
kit = "ihp-sg13g2"
