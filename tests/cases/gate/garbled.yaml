failing:
  scm: [unclosed
