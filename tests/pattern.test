# Pattern parsing

source [file join [file dirname [info script]] helpers.tcl]

test pattern-id "interdigitated row alternates source and drain" -body {
    set parsed [modmatch::pattern::parse dAABBAABBd]
    dict get $parsed strips
} -result {S S DA S DB S DA S DB S S}

test pattern-cc-top "common-centroid top row has drains at the ends" -body {
    dict get [modmatch::pattern::parse dABBAd] strips
} -result {DA DA S DB S DA DA}

test pattern-cc-bottom "common-centroid bottom row mirrors the top" -body {
    dict get [modmatch::pattern::parse dBAABd] strips
} -result {DB DB S DA S DB DB}

test pattern-single "a single device row puts sources at its ends" -body {
    dict get [modmatch::pattern::parse dAAAAd] strips
} -result {S S DA S DA S S}

test pattern-odd "one finger each gives a shared source" -body {
    dict get [modmatch::pattern::parse dABd] strips
} -result {DA DA S DB DB}

test pattern-drain-change "ABAB of single fingers changes letter across a drain" -body {
    modmatch::pattern::parse dABABd
} -returnCodes error -match glob -result {modmatch: pattern: row 'dABABd' changes from * across a drain*}

test pattern-inner-dummy "a dummy between active fingers is refused" -body {
    modmatch::pattern::parse dAAdBBd
} -returnCodes error -match glob -result {*dummies may stand only at the ends}

test pattern-character "a character outside A to Z and d is refused" -body {
    modmatch::pattern::parse dAAxBBd
} -returnCodes error -match glob -result {*holds a character other than*}

test pattern-empty "an empty row is refused" -body {
    modmatch::pattern::parse ""
} -returnCodes error -match glob -result {modmatch: pattern: *}

test pattern-only-dummies "a row of dummies alone is refused" -body {
    modmatch::pattern::parse ddd
} -returnCodes error -match glob -result {modmatch: pattern: *}

test pattern-devices "device list counts fingers and groups dummies by net" -body {
    set rows [list [modmatch::pattern::parse dABBAd] [modmatch::pattern::parse dBAABd]]
    lmap device [modmatch::pattern::devices $rows] {
        list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device fingers]
    }
} -result {{DUMMY_DA DA B DA 2} {A DA GA S 4} {B DB GB S 4} {DUMMY_DB DB B DB 2}}

test pattern-styles "pair styles give the documented rows" -body {
    list [modmatch::pair_rows id 4 1] [modmatch::pair_rows cc 4 1] [modmatch::pair_rows id 3 2]
} -result {dAABBAABBd {dABBAd dBAABd} ddABBAABdd}

test pattern-cc-odd "common centroid refuses an odd finger count" -body {
    modmatch::pair_rows cc 3 1
} -returnCodes error -match glob -result {modmatch: -nf: 3 is odd*}

cleanupTests
