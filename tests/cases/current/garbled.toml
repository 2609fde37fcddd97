# a test case: the current of t:A is not a number
[current]
"dummy" = 0.0
"t:A" = "1.02 mA"
