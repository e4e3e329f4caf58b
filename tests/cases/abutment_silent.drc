# a deck that ends cleanly and writes no report
puts "no report"
