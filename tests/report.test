# Report text tests

source [file join [file dirname [info script]] setup.tcl]

test growth-1 {a session whose size grew says so, with the growth a transient} -body {
    ::epcorner::report::Growth 31.3 45.7 3787
} -result {It grew by 14.4 MB, 3.9 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.}

test growth-2 {a session whose size fell is flat} -body {
    ::epcorner::report::Growth 45.7 31.3 3787
} -result {It did not grow over the session: it stays flat.}

test growth-3 {the smallest growth is not called flat} -body {
    string match "It grew*" [::epcorner::report::Growth 31.300 31.301 1000]
} -result 1

test growth-4 {a missing memory figure fails} -body {
    message {::epcorner::report::Growth 31.3 {} 10}
} -result {epcorner: memory figure missing or garbled: ''}

test growth-5 {a garbled memory figure fails} -body {
    message {::epcorner::report::Growth 31.3 45,7 10}
} -result {epcorner: memory figure missing or garbled: '45,7'}

cleanupTests
