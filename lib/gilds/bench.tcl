namespace eval gilds::bench {}
