# No tap or endcap cells: every neguard cell carries closed P+ and N+ tap loops of its own, and fill cells carry
# them across gaps, so rows need nothing inserted. (The platform's script would call cut_rows for kit endcaps.)
puts "neguard: no tap cells inserted (cells carry their own tap loops)"
