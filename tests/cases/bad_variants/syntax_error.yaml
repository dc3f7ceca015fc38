# expect: field=<syntax>; says=not valid YAML
name: bad_syntax_error
load: {class: 0.1-1nF, cl_min_nF: 0.1
