# Generated files and the run that made them

namespace eval generated {}

# Short hash of HEAD, marked when tracked files differ from it
proc generated::label {} {
    set label [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
        append label "+changes"
    }
    return $label
}

# Write a generated file whole
proc generated::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    puts "wrote $path"
}
