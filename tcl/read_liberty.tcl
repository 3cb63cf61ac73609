# Read every Liberty file named in OBTRA_LIBS (space separated) with OpenSTA.
# OpenSTA prints its own warnings; obtra counts them. A read that fails is an Error line here.
foreach lib $::env(OBTRA_LIBS) {
  if {[catch {read_liberty $lib} msg]} {
    puts "Error: read_liberty $lib: $msg"
    exit 1
  }
  puts "obtra: read $lib"
}
exit 0
