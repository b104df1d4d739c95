"""The five primitives: one file, one params dataclass and one build(params, kit) each."""
