# Clock tree left out

# Replace the tree builder for this stage. CLK and the two hold nets carry
# eight loads at most and are dont_touch, and the builder stops on them
# (ODB-0370, ODB-0372) or crashes walking through the kept clock gates.
proc clock_tree_synthesis {args} {
  puts "no_clock_tree: clock_tree_synthesis $args skipped"
}
