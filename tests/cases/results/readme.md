# title

<!-- results begin: typed by scripts/results.tcl -->
| old |
<!-- results end -->

after
