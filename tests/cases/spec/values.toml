# values of every kind

quote = "say \"hi\""
backslash = "a\\b"
newline = "a\nb"
tab = "a\tb"
hash = "a # b" # a comment after a string
empty = ""

yes = true
no = false

count = 16
negative = -3
signed = +7
zero = 0
ratio = 0.46
small = 1e-3
large = -2.5E+2

flags = [true, false, true]
