# a deck that stops at its first line
raise "planted crash"
