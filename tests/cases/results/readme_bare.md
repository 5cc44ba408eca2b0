# title

no markers here
