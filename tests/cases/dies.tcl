# stands in for a simulator that exits after reading one command
gets stdin line
puts "Circuit: stand-in"
exit 3
