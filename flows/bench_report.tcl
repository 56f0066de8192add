# Speed report
package require fugue
lassign $argv cold warm out
fugue::report::bench $cold $warm $out [join [lrange $argv 3 end] " "]
puts "wrote $out"
